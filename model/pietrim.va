// Pietrim: trimmed 100 nA bias macro, behavioural view for system simulation
//
// Each output sources I = Iu(T, VDD) * units(s) / units(0) * x, where Iu is the untrimmed
// current at the centre code, units(s) the array's units on at code s, and x the start-up
// state, which rises first-order once the supply passes vmin. rdy goes to vdd when x
// passes the share of final at which the transistors' flag asserts. Continuous-time only,
// so OpenVAF compiles it correctly: tanh edges, no cross, timer or transition.

`include "disciplines.vams"

module pietrim(vdd, vss, trim0, trim1, trim2, trim3, trim4, iout0, iout1, iout2, iout3, rdy);
    inout vdd, vss, iout0, iout1, iout2, iout3;
    input trim0, trim1, trim2, trim3, trim4;
    output rdy;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, iout0, iout1, iout2, iout3, rdy;
    electrical state;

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

    // start-up, ready flag and supply current
    parameter real vmin = 2.0 from (0:inf);
    parameter real tau = 20e-6 from (0:inf);
    parameter real ready = 0.95 from (0:1);
    parameter real iq = 0.5e-6 from [0:inf);

    // pin behaviour: logic edge width, output compliance, flag driver
    parameter real vedge = 0.02 from (0:inf);
    parameter real vsat = 0.2 from (0:inf);
    parameter real rflag = 10e3 from (0:inf);

    real supply, dt, dv, iu;
    real b0, b1, b2, b3, b4, active, centre;
    real on, x, iout, flag;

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

        // start-up: tau * dx/dt + x = on
        on = 0.5 * (1 + tanh((supply - vmin) / vedge));
        I(state) <+ V(state) - on;
        I(state) <+ ddt(tau * V(state));
        x = V(state);

        // outputs, each falling off within vsat of vdd
        iout = iu * active / centre * x;
        I(vdd, iout0) <+ iout * tanh(V(vdd, iout0) / vsat);
        I(vdd, iout1) <+ iout * tanh(V(vdd, iout1) / vsat);
        I(vdd, iout2) <+ iout * tanh(V(vdd, iout2) / vsat);
        I(vdd, iout3) <+ iout * tanh(V(vdd, iout3) / vsat);
        I(vdd, vss) <+ iq * x;

        // ready flag, push-pull on vdd
        flag = 0.5 * (1 + tanh((x - ready) / 0.002));
        I(rdy, vss) <+ (V(rdy, vss) - supply * flag) / rflag;
    end
endmodule
