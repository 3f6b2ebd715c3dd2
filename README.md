# Pietrim

Pietrim is a trimmed 100 nA bias-current macro for the always-on domain of a low-power
microcontroller, on IHP SG13G2 with sg13_hv devices only, from a 2.2 to 3.6 V supply over 0 to
70 C. It sources four 100 nA outputs for the wake-up timer, the brown-out comparator and the
retention regulator, and a ready flag. Because those consumers must work on every die, the
start-up is proven by broken-loop verification: the self-biased loop is opened at the gate of
its first NMOS, swept from 0 V to the supply, and the crossings with the unit-slope line are
counted at every corner, temperature end and mismatch sample.

```
 vdd ─┬──────────────────────────┬──────────────────────────┬────────────────────────┐
 ┌────┴─────────────────┐  tail ┌─┴───────────────────┐ itrim ┌┴───────────────────┐    │
 │ pietrim_core         ├──────►│ pietrim_trim        ├──────►│ pietrim_dist       ├─► iout0..3
 │ inverse Widlar, M4   │loop_in│ feed (2 x M4), tref │       │ NMOS input, PMOS   │  (4 x 100 nA,
 │ degenerated, clamp,  │       │ reference, steered  │       │ cascoded 1:1 x 4   │   sourcing)
 │ start node and kick  │       │ 5-bit array         │       └────────────────────┘
 └──┬───────┬───────────┘       └──────▲────────┬─────┘
    │       │ loop_in, tail, pq, st    │ trim[4:0]    │ tref       ┌──────────────┐
    │       └──────────────────────────┼──────────────┴──────────► │ pietrim_flag ├─► rdy
    │ loop_in ◄── loop_out             │                           └──────────────┘
   vss (joined in pietrim, open in pietrim_open)
```

The leaf cells are xschem schematics in `xschem/`; `spice/pietrim.spice` holds `pietrim_open`
(loop pins separate, for the sweep) and `pietrim` (loop joined), with the estimated wire loads.

## How it works

The core is an inverse Widlar generator. M4 (gate loop_in) pulls its current through two series
PMOS diodes M2 and M3, and M1, driven from their bottom node, feeds the NMOS diode M5 whose
gate line is loop_out. A kit rhigh resistor under M4 divides its transconductance, which keeps
the slope at the operating crossing between 0.10 and 0.20 and makes the M4 current nearly flat
in temperature. Every device that copies the core's output is a finger of M4 on the same gate
and the same degenerated source node (tail): the trim feed (two fingers) and the flag's sinks.

At zero current a 700 um pull-up holds the start node st high. st drives a diode clamp into M5
and a start device that pulls M1's gate down, and two MOS capacitors from vdd lift st during a
supply ramp. Once the core runs, the kill device (two copies of M5) holds st near 0 V, so the
clamp and the start device are off.

The trim feed sinks from the reference diode tref, 44 units of 2u/8u. The array has 40 base
units and segments of 1, 2, 4, 8 and 16 units, all on tref, and each segment's drain is steered
either to itrim or to a dump diode, so a code change moves no charge onto tref. The code is
signed (two's complement on trim4..trim0) and all pins low is the centre, 56 units, about
100 nA. The distribution block mirrors itrim 1:1 into four cascoded outputs.

The flag asserts rdy when two comparisons agree and st is low: a sink of the M4 family against
a PMOS copy on pq (the core has settled) and a sink against a PMOS copy on tref (the reference
has settled). Each copy wins by a set margin in steady state.

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 2.2 to 3.6 V, ground |
| trim0..trim4 | in | signed trim code s = -16..+15, static CMOS levels from the trim register; all low is s = 0 |
| iout0..iout3 | out | 100 nA each after trim, sourcing into the consumer's NMOS input diode |
| rdy | out | push-pull at vdd level, high when the bias has settled |

## Results

Every figure below comes from the schematics with estimated wire loads (no layout is drawn
yet), in the CI run of `signoff run signoff/pietrim.toml` on a clean clone at the commit
"Steered trim array, faster start-up, flag margins, convergence of the zero release, run
times in CI". The value is the worst over the corners and samples that the row names. That run
ended SIGNOFF OPEN: every row is met but the three whose parts are not built, which stand in
`signoff/pending`.

| row | limit | value | worst at | view |
|---|---|---|---|---|
| function_typ | -4 to 4 % | +0.57 % | tt | schematic |
| iout_trim | -4 to 4 % | -2.60 to +3.68 % | fast_hot, 30 samples a corner | schematic |
| trim_range | at least 0 LSB | 3.32 LSB | fast_hot, 30 samples | schematic |
| trim_lsb | at most 3 % | 2.66 % | fast_hot, 30 samples | schematic |
| drift | -20 to 20 % | -10.5 to +4.8 % | fast_hot 70 C | schematic |
| drift_stretch | -10 to 10 % (stretch) | -10.5 %, missed | fast_hot 70 C | schematic |
| line_reg | at most 5 %/V | 0.85 %/V | fast_hot | schematic |
| loop_one | exactly 1 | 1 everywhere | 3 corners x 0/70 C x 2.2/3.6 V x 30 samples | schematic |
| loop_slope | at most 0.9 | 0.097 to 0.204 | fast_hot 70 C 2.2 V | schematic |
| loop_gap | at least 30 mV | 38.7 mV | fast_hot 70 C 2.2 V | schematic |
| ramp_settle | at most 100 us | 43.6 us | slow_cold, 10 samples | schematic |
| ramp_ready | at most 100 us | 52.2 us | slow_cold, 10 samples | schematic |
| ramp_ready_low | at least 80 % | 99.7 % | tt, 10 samples | schematic |
| zero_settle | at most 100 us | 17.5 us | slow_cold, 10 samples | schematic |
| zero_ready | at most 100 us | 26.8 us | slow_cold, 10 samples | schematic |
| zero_ready_low | at least 80 % | 99.7 % | tt, 10 samples | schematic |
| ramp_settle_stretch | at most 20 us (stretch) | 43.0 us, missed | slow_cold | schematic |
| zero_settle_stretch | at most 20 us (stretch) | 17.1 us | slow_cold | schematic |
| iq_typ | at most 1 uA | 0.53 uA | tt | schematic |
| out_match | sigma at most 1.5 % | 1.01 % | slow_cold, 50 samples | schematic |
| headroom | at least 0 mV | 450 mV | slow_cold | schematic |
| model_match | -2 to 2 % | not built (pending) |  |  |
| rule_lub | 0 violations | not built (pending) |  |  |
| rule_wide_space | 0 violations | not built (pending) |  |  |
| ramp_rdy_early (project) | 0 | 0 | every corner | schematic |
| retrim_ready_low (project) | at least 80 % | 90.5 % | fast_hot | schematic |
| clamp_leak (project) | at most 0.5 nA | 0.0004 nA | fast_hot | schematic |

The whole run took 28 minutes on 8 cores. Each bench's summed simulation time is printed at the
end of CI; loop (360 sweeps, 63 min), trim (90 code sweeps, 53 min), ramp and zero (33 runs of
three transients each, 31 and 22 min) and match (150 runs, 26 min) take most of it.

## Running it

The sign-off command `signoff` is a tool the project needs: it runs the benches at every corner
and mismatch sample and holds each figure to the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Open items stand in `signoff/pending`, a row each
with its reason, and are still run and printed.

Run the macro at tt and print its four outputs:

    make run

Run the tests (pytest on the product code, then the whole sign-off):

    make test

The netlists are built from the schematics into `build/xschem/` by `make netlists`. xschem needs
`$HOME/.xschem`, which the Makefile creates. CI (`.ci/run`) installs pytest and make, builds from
source and runs `make test`.

## Product code

The Python package `pietrim` holds what the benches and production need:

- `crossings` counts the crossings of a broken-loop sweep with the unit-slope line, takes the
  operating crossing as the highest stable one, fits its slope over ±10 mV and finds the gap.
- `trim` is the production trim procedure. It reads one untrimmed current at the centre code,
  picks s = round-half-up(56 · 100 nA / I - 56) limited to -16..15 with a range status, measures
  at s and steps by one at most twice towards 100 nA. Its command line reads a CSV whose header
  names the unit (`die,current_nA`) and writes `die,code,status`:
  `python3 -m pietrim.trim dies.csv codes.csv`. A current that is not finite, not positive or
  outside 30 to 300 nA is an error, and nothing is written.
- `headroom` reads ngspice's device listing and returns the least VDS - VDSsat.
- `startup` reads the start-up transients and gives settle_us, ready_us and ready_min_pct.
- `benches` drives the trim and drift benches.

## Documents

`doc/design_review.rst` keeps the design review table, `doc/failures.md` the design failures
met on the way.
