// Pietrim: trimmed 100 nA bias macro, behavioural view for system simulation
//
// Each output sources I = Iu(T, VDD) * units(s) / units(0) * x * tanh((VDD - Vout) / vsat),
// where Iu is the untrimmed current at the centre code, units(s) the array's units on at code
// s, and x the start-up state. The start node integrates the supply above vstart until the
// core runs, then x follows the reference's slew: a delay of tslew, then an edge of time
// constant tedge. rdy follows, tready late, the condition that x has passed a share of final
// and the supply is above vrdy. Continuous-time only, so OpenVAF compiles it correctly: tanh
// edges and ddt, no cross, timer or transition.
//
// The output level is fitted over 2.2 to 3.6 V and 0 to 70 C, and vsat on outputs 20 to
// 100 mV under vdd. Below vrdy, while rdy is low, the level is that fit extrapolated, and the
// transistors' can lie well above it, most at slow and cold. The start-up parameters are
// fitted at one temperature, and the start node's reset after a supply loss is not fitted.

`include "disciplines.vams"

module pietrim(vdd, vss, trim0, trim1, trim2, trim3, trim4, iout0, iout1, iout2, iout3, rdy);
    inout vdd, vss, iout0, iout1, iout2, iout3;
    input trim0, trim1, trim2, trim3, trim4;
    output rdy;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, iout0, iout1, iout2, iout3, rdy;
    electrical start, share, lag;

    // untrimmed output at 27 C, 3.3 V, and its temperature and supply coefficients
    parameter real i0 = 100e-9 from (0:inf);
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;
    parameter real kv1 = 0.0;
    parameter real kv2 = 0.0;

    // array in units: base always on, segments on with their bit (the 16-unit one with trim4 low)
    parameter real nbase = 40 from (0:inf);
    parameter real w0 = 1 from [0:inf);
    parameter real w1 = 2 from [0:inf);
    parameter real w2 = 4 from [0:inf);
    parameter real w3 = 8 from [0:inf);
    parameter real w4 = 16 from [0:inf);

    // start-up: the core runs once the supply above vstart has integrated to kstart (V s),
    // and the outputs reach half of final tslew later, on an edge of time constant tedge
    parameter real vstart = 1.0 from (0:inf);
    parameter real kstart = 40e-6 from (0:inf);
    parameter real tslew = 25e-6 from (0:inf);
    parameter real tedge = 1.5e-6 from (0:inf);

    // ready flag: share of final and least supply at which it asserts, and its delay; supply current
    parameter real ready = 0.98 from (0:1);
    parameter real vrdy = 1.4 from [0:inf);
    parameter real tready = 2e-6 from (0:inf);
    parameter real iq = 0.5e-6 from [0:inf);

    // pin behaviour: logic edge width, output compliance, flag driver
    parameter real vedge = 0.02 from (0:inf);
    parameter real vsat = 0.065 from (0:inf);
    parameter real rflag = 10e3 from (0:inf);

    real supply, dt, dv, iu;
    real b0, b1, b2, b3, b4, active, centre;
    real rise, fall, core, x, seed, iout, settled, flag;

    analog begin
        supply = V(vdd, vss);

        // untrimmed current
        dt = $temperature - 300.15;
        dv = supply - 3.3;
        iu = i0 * (1 + tc1 * dt + tc2 * dt * dt) * (1 + kv1 * dv + kv2 * dv * dv);

        // trim code: a pin is high above half the supply
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / vedge));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / vedge));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / vedge));
        b3 = 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / vedge));
        b4 = 0.5 * (1 + tanh((V(trim4, vss) - supply / 2) / vedge));
        active = nbase + w0 * b0 + w1 * b1 + w2 * b2 + w3 * b3 + w4 * (1 - b4);
        centre = nbase + w4;

        // start node, smooth max(supply - vstart, 0) and its mirror: it fills towards 2 while
        // the supply is above vstart, so it reaches 1 after kstart volt-seconds, and empties below
        rise = max(supply - vstart, 0) + vedge * ln(1 + exp(-abs(supply - vstart) / vedge));
        fall = rise - (supply - vstart);
        I(start) <+ ddt(kstart / ln(2) * V(start));
        I(start) <+ fall * V(start) - rise * (2 - V(start));
        core = 0.5 * (1 + tanh((V(start) - 1) / 0.01));

        // output share: tedge * dx/dt = sqrt(x^2 + seed^2) * (core - x), logistic once x is
        // well above the seed, which sets the delay to half of final at tslew
        seed = 2 * exp(-tslew / tedge);
        I(share) <+ ddt(tedge * V(share));
        I(share) <+ -sqrt(V(share) * V(share) + seed * seed) * (core - V(share));
        x = V(share);

        // outputs, each falling off within vsat of vdd
        iout = iu * active / centre * x;
        I(vdd, iout0) <+ iout * tanh(V(vdd, iout0) / vsat);
        I(vdd, iout1) <+ iout * tanh(V(vdd, iout1) / vsat);
        I(vdd, iout2) <+ iout * tanh(V(vdd, iout2) / vsat);
        I(vdd, iout3) <+ iout * tanh(V(vdd, iout3) / vsat);
        I(vdd, vss) <+ iq * x;

        // ready flag, push-pull on vdd: the lag node fills towards 2 while the outputs have
        // settled and empties towards 0 when they have not, so rdy follows either way tready late
        settled = 0.5 * (1 + tanh(10 * (x - ready) / (1 - ready))) * 0.5 * (1 + tanh((supply - vrdy) / vedge));
        I(lag) <+ ddt(tready / ln(2) * V(lag));
        I(lag) <+ (1 - settled) * V(lag) - settled * (2 - V(lag));
        flag = 0.5 * (1 + tanh((V(lag) - 1) / 0.01));
        I(rdy, vss) <+ (V(rdy, vss) - supply * flag) / rflag;
    end
endmodule
