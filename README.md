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
 │ inverse Widlar, M4   │loop_in│ feed (2 x M4) with  │       │ NMOS input, PMOS   │  (4 x 100 nA,
 │ on rppd, clamp,      │  py   │ cascode, tref,      │       │ cascoded 1:1 x 4   │   sourcing)
 │ start node and kick  │  pq   │ steered 5-bit array │       └────────────────────┘
 └──┬───────┬───────────┘       └──────▲────────┬─────┘
    │       │ loop_in, tail, pq, st    │ trim[4:0]    │ tref       ┌──────────────┐
    │       └──────────────────────────┼──────────────┴──────────► │ pietrim_flag ├─► rdy
    │ loop_in ◄── loop_out             │                           └──────────────┘
   vss (joined in pietrim, open in pietrim_open)
```

The leaf cells are xschem schematics in `xschem/`; `spice/pietrim.spice` holds `pietrim_open`
(loop pins separate, for the sweep) and `pietrim` (loop joined), with the estimated loads of the
routes between blocks. The core and the trim array are drawn (`layout/`), and every row is
simulated on their extracted layouts.

## How it works

The core is an inverse Widlar generator. M4 (gate loop_in) pulls its current through two series
PMOS diodes M2 and M3, and M1, driven from their bottom node py, feeds the NMOS diode M5 whose
gate line is loop_out. An rppd resistor of about 0.9 MOhm under M4 divides its transconductance,
which keeps the slope at the operating crossing near 0.1 to 0.15, and sets the M4 current. We
chose rppd because its sheet moves only -10 to +10 % over the passive corners, so the untrimmed
current stays inside the trim range when transistors and passives go opposite ways. M4 runs in
weak inversion (W/L 4), which tilts the loop's dVGS towards PTAT and keeps the drift near +-10 %.
Every device that copies the core's output is a finger of M4 on the same gate and the same
degenerated source node (tail): the trim feed (two fingers) and the flag's sinks.

At zero current a 700 um pull-up holds the start node st high. st drives a diode clamp into M5
and a start device that pulls py down. Two MOS capacitors from vdd lift st during a supply ramp,
through a switch that is on only while loop_out is low; in operation a reset device empties
them, so a fast supply step cannot fire the start path. Once the core runs, the kill device (two
copies of M5) holds st near 0 V, so the clamp and the start device are off.

The trim feed sinks from the reference diode tref, 44 units of 2u/8u, through an NMOS cascode
whose gate vbf comes from a copy of M2, so the large feed drain stays still when the supply
moves. The array has 40 base units and segments of 1, 2, 4, 8 and 16 units, all on tref. Each
segment's drain is steered by PMOS switches to isum (into itrim) or to dsum (to ground), and
both nodes are held by PMOS cascodes whose gate is the core's py, two diode drops below vdd. The
unit drains therefore follow the supply, and a code change moves no charge onto tref. The code
is signed (two's complement on trim4..trim0) and all pins low is the centre, 56 units, about
100 nA. The distribution block mirrors itrim 1:1 into four cascoded outputs.

The flag asserts rdy when two comparisons agree and st is low: a sink of the M4 family against a
PMOS copy on pq (the core has settled) and a sink against fourteen tref units (the reference has
settled). The copies win by about 22 % and 13 % in steady state, each over seven times its own
mismatch sigma, which needed 400 um2 for M4 and 128 um2 for M2.

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 2.2 to 3.6 V, ground |
| trim0..trim4 | in | signed trim code s = -16..+15 at vdd level, static, from a trim register on the same supply; all low is s = 0 |
| iout0..iout3 | out | 100 nA each after trim, sourcing into the consumer's NMOS input diode |
| rdy | out | push-pull at vdd level, high when the bias has settled |

## Layout

| cell | size | matching | picture |
|---|---|---|---|
| pietrim_core | 90 x 74 um | M5 with the kill and reset devices as one common-centroid column of 2u/10u units with dummies; M2's two fingers mirrored about M3's own well, with the M1 stack on the same centre line; M4's four fingers between dummies; R4 as 90 rppd segments of 19.5 um | `doc/pietrim_core.png` |
| pietrim_trim | 108 x 128 um | the 115 units in one array, each group point-symmetric about the centre unit (the 1-unit segment), inside a ring of 60 dummies; tref's tracks run between vdd tracks; MF's eight fingers between dummies, in a substrate tie ring | `doc/pietrim_trim.png` |

Each cell is one Magic script (`layout/*.tcl`) that places the kit's generated devices and wires
them; `make layout` writes the GDS into `build/layout/`. Each has its own sign-off configuration
of kind analog (`signoff/pietrim_core.toml`, `signoff/pietrim_trim.toml`) with DRC in the kit's
KLayout deck, LVS, extraction and one row on the block alone: the core's own broken-loop
crossings, and the array's largest step. The pictures are generated by `make layout-png`.

## Results

RESULTS

## Running it

The sign-off command `signoff` is a tool the project needs: it runs the benches at every corner
and mismatch sample and holds each figure to the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Open items stand in `signoff/pending`, a row each
with its reason, and are still run and printed.

| command | what it does |
|---|---|
| `make netlists` | the leaf netlists from the schematics, into `build/xschem/` (xschem needs `$HOME/.xschem`, which the Makefile creates) |
| `make layout` | the GDS of the drawn cells, into `build/layout/` |
| `make run` | the macro at tt, centre code, and its four outputs |
| `make test` | pytest on the product code, then `signoff run` on the two drawn cells and on the macro |
| `make crossings` | the crossings study outside CI, which writes `doc/crossings.md` |
| `make layout-png` | the layout pictures in `doc/` |

CI (`.ci/run`) installs pytest, the klayout module and make, builds from source and runs
`make test`, then prints each bench's summed run time.

## Product code

The Python package `pietrim` holds what the benches and production need:

- `crossings` counts the crossings of a broken-loop sweep with the unit-slope line, a point on
  the line at either end of the sweep included, takes the operating crossing as the highest
  stable one, fits its slope over ±10 mV and finds the gap.
- `trim` is the production trim procedure. It reads one untrimmed current at the centre code,
  picks s = round-half-up(56 · 100 nA / I - 56) limited to -16..15 with a range status, measures
  at s and steps by one at most twice towards 100 nA. Its command line reads a CSV whose header
  names the unit (`die,current_nA`), with or without a byte-order mark, and writes
  `die,code,status`: `python3 -m pietrim.trim dies.csv codes.csv`. A current that is not finite,
  not positive or outside 30 to 300 nA, a die listed twice, or an output that is the input, a
  folder or in a folder that is not there is an error, and nothing is written.
- `headroom` reads ngspice's device listing and the netlist that ran, and returns the least
  VDS - VDSsat, choosing devices by their connections so that it works on extracted cells.
- `startup` reads the start-up and supply-step transients: settle_us, ready_us, ready_min_pct,
  and each step's lowest output while ready is high and its overshoot. rdy counts as high above
  half the supply at that moment.
- `rules` measures two kit rules on a GDS with KLayout: LU.b (N+ active outside a well within
  20 um of a substrate tie) and the wide-metal spacing on Metal1 to Metal5 and TopMetal2.
- `benches` drives the trim and drift benches, `sweep` reads the drawn array's code sweep,
  `study` runs the crossings study and `runtimes` sums each bench's run time.

## Documents

`doc/design_review.rst` keeps the design review table, `doc/failures.md` the design failures met
on the way, and `doc/crossings.md` the crossings study.
