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
simulated on their extracted layouts. `model/pietrim.va` is the macro's behavioural model for
system simulation, and `doc/datasheet.md` its datasheet.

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

The electrical table in `doc/datasheet.md` gives every row with its minimum, typical and
maximum over corners and samples, its limit, its status and the view it ran on. It is generated
by `make datasheet` from one CI run on a clean clone with an empty HOME, at commit 99fc4eb. In
that run the two drawn cells each ended SIGNOFF PASS, and the macro ended SIGNOFF OPEN: 31 of its
32 rows met, the three planted faults caught, and the one open row on `signoff/pending`.
"Extracted" there means the run simulated the extracted core and trim array (the lighter form of
`make extracted`, with wiring capacitance) with the distribution and the flag as schematics;
signoff words such a mixed run "on the schematic". The two layout-rule rows read the GDS, and
the model rows run the compiled Verilog-A model against those netlists.

The row not met is the one on 1 us supply steps: 78.3 % at slow_cold against at least 80 %, on
the step from 3.6 to 2.2 V; the 10 us steps read 97 % or more. Three attempts are in
`doc/failures.md`. The flag drops for 1 to 10 us on such edges, which is the safe side. The
step bench also prints the overshoot after each step: up to 2.2 % on the 10 us steps and up to
15.2 % on the 1 us step from 2.2 to 3.6 V (slow_cold).

The model agrees with the transistors within 0.01 % at the production code at tt, slow_cold and
fast_hot, and within 0.2 % at each corner's own temperature and supply (`doc/model_sweeps.md`).
Of the stretch goals, drift (-9.97 % at ff_wcs against +-10 %) is met, while ramp settling
(64.7 us) and release settling (38.7 us), both at ff_wcs against 20 us, are not; three attempts
on the start path are in `doc/failures.md`, and the locked rows on them (100 us) are met.

The whole run took 51 minutes on 8 cores while other simulations shared the machine. The CI log
ends with each bench's summed ngspice time; in this run the loop sweeps (600 runs) took 6886 s,
the trim sweeps (150 runs) 5267 s, the ramps 1812 s, the mismatch runs 1428 s, the releases
1363 s and the model bench (3 runs) 356 s.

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
| `make model` | the Verilog-A model compiled by OpenVAF, into `build/model/` |
| `make model-sweeps` | the model bench at every corner, then the fitted model over 0 to 70 C, 2.2 to 3.6 V and every code; writes `build/model/sweeps/` and `doc/model_sweeps.md`, outside CI |
| `make datasheet` | the datasheet's plots and electrical table from the sign-off run in `build/signoff` (or `SIGNOFF_OUT=...`) and the model sweeps, named by `RUN=...` |

CI (`.ci/run`) installs pytest, the klayout module, matplotlib and make, builds from source and
runs `make test`, then prints each bench's summed run time.

## Product code

The Python package `pietrim` holds what the benches and production need:

- `crossings` counts the crossings of a broken-loop sweep with the unit-slope line, a point on
  the line at either end of the sweep included, takes the operating crossing as the highest
  stable one, fits its slope over ±10 mV and finds the gap.
- `trim` is the production trim procedure, in measured rounds. `python3 -m pietrim.trim pick
  untrimmed.csv round0.csv` reads each die's untrimmed current at the centre code
  (`die,current_nA`; the header names the unit, A to pA, with or without a byte-order mark), picks
  s = round-half-up(56 · 100 nA / I - 56) limited to -16..15, and writes the first round file
  `die,code,status,current_nA,untrimmed_nA`. `python3 -m pietrim.trim check roundN.csv
  measuredN.csv roundN+1.csv` reads the currents measured at the codes that the round asks for
  (`die,code,current_nA`) and writes the next round: retry with the next code, or the final code
  with the current measured there and pass (within 4 %), out_of_range or fail. A die more than
  1.5 LSB from what its pick expected fails, and a step that measures no closer is undone. A
  current that is not finite, not positive or outside 30 to 300 nA, a die listed twice, missing or
  extra, a code other than the one asked for, a row that pick or check would not write, or an
  output that is an input, a folder or in a folder that is not there stops either command, and
  nothing is written. The datasheet shows a session. The trim, drift and model benches run the
  same functions on the transistors' code sweep.
- `headroom` reads ngspice's device listing and the netlist that ran, and returns the least
  VDS - VDSsat, choosing devices by their connections so that it works on extracted cells.
- `startup` reads the start-up and supply-step transients: settle_us, ready_us, ready_min_pct,
  and each step's lowest output while ready is high and its overshoot. rdy counts as high above
  half the supply at that moment.
- `rules` measures two kit rules on a GDS with KLayout: LU.b (N+ active outside a well within
  20 um of a substrate tie) and the wide-metal spacing on Metal1 to Metal5 and TopMetal2.
- `model` is the model bench. It fits `model/pietrim.va` at the corner to block simulations (the
  trim array alone for the unit weights, the untrimmed macro at 0, 27 and 70 C and at 2.2, 3.3
  and 3.6 V, and a supply ramp for the start-up), compiles it with OpenVAF, checks that the
  compiled model gives what its equations give, and runs it against the transistors at the
  production code. `model_sweep` runs the fitted model over temperature, supply and code.
- `datasheet` draws the datasheet's plots and fills its electrical table from a sign-off run.
- `benches` drives the trim and drift benches, `sweep` reads the drawn array's code sweep,
  `study` runs the crossings study and `runtimes` sums each bench's run time.

## Documents

`doc/datasheet.md` is the macro's datasheet. `doc/design_review.rst` keeps the design review
table, `doc/failures.md` the design failures met on the way, `doc/crossings.md` the crossings
study and `doc/model_sweeps.md` the model sweeps.
