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

RESULTS_TABLE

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
