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

Every row below is from one CI run on a clean clone with an empty HOME, at commit baf7126,
copied from `build/signoff/pietrim/spec/table.md` of that run. Its verdict was SIGNOFF OPEN: 29
of 31 rows met, the two open ones on `signoff/pending`; the two drawn cells each ended SIGNOFF
PASS. "extracted" means the run simulated the extracted core and trim array (the lighter form of
`make extracted`, with wiring capacitance) with the distribution and the flag as schematics;
signoff words such a mixed run "on the schematic", which the status column leaves out. The two
layout-rule rows read the GDS. "at" names the corner and, where the row has them, the
temperature, supply and mismatch sample of the worst value; corner names are those of
`signoff/pietrim.limits.toml`.

| row | limit | worst | unit | at | view | status |
|---|---|---|---|---|---|---|
| Whole macro at the centre trim code, typical: each output against 100 nA | at least -4, at most 4 | 1.7532 | % | tt | extracted | met |
| Each output after trim at 27 C, 3.3 V, against 100 nA | at least -4, at most 4 | -2.7248 | % | ff_wcs temp=27 vdd=3.3 sample 18 | extracted | met |
| Trim range covers the untrimmed spread: distance of the ideal code inside the code range | at least 0 | 3.9004 | LSB | ff_wcs temp=27 vdd=3.3 sample 19 | extracted | met |
| Largest step between adjacent trim codes, against the current at the lower code | at most 3 | 2.7571 | % | ff_wcs temp=27 vdd=3.3 sample 12 | extracted | met |
| Trimmed output at 0 C and 70 C against 27 C, at the corner's supply | at least -20, at most 20 | -9.9662 | % | ff_wcs | extracted | met |
| Drift, stretch goal | at least -10, at most 10 | -9.9662 | % | ff_wcs | extracted | met (stretch) |
| Output change over 2.2 to 3.6 V, per volt, against the 3.3 V value | at most 5 | 0.42146 | %/V | ff_wcs | extracted | met |
| Crossings of the broken-loop transfer curve with the unit-slope line | at least 1, at most 1 | 1 |  | tt temp=0 vdd=2.2 sample 1 | extracted | met |
| Slope of the broken-loop curve at the operating crossing | at most 0.9 | 0.1408 | V/V | fast_hot temp=70 vdd=2.2 sample 10 | extracted | met |
| Least distance of the curve from unit slope, outside 50 mV of the operating crossing | at least 30 | 42.26 | mV | fast_hot temp=70 vdd=2.2 sample 5 | extracted | met |
| Supply ramp of 10 us: time until every output stays within 2% of final | at most 100 | 65.9 | us | slow_cold sample 4 | extracted | met |
| Supply ramp: time from which the ready flag stays high | at most 100 | 68.46 | us | slow_cold sample 4 | extracted | met |
| Supply ramp: lowest output current while the ready flag is high, against final | at least 80 | 99.49 | % | slow_cold sample 10 | extracted | met |
| Released from zero current: time until every output stays within 2% of final | at most 100 | 28.92 | us | slow_cold sample 8 | extracted | met |
| Released from zero current: time from which the ready flag stays high | at most 100 | 31.41 | us | slow_cold sample 3 | extracted | met |
| Released from zero current: lowest output current while ready is high, against final | at least 80 | 99.4 | % | slow_cold sample 10 | extracted | met |
| Supply ramp settling, stretch goal | at most 20 | 64.72 | us | ff_wcs | extracted | missed (stretch) |
| Zero-current release settling, stretch goal | at most 20 | 38.73 | us | ff_wcs | extracted | missed (stretch) |
| Supply current less the four delivered outputs, typical, 3.3 V | at most 1 | 0.55777 | uA | tt | extracted | met |
| Sigma of one output against the mean of the four | at most 1.5 | 0.84865 | % | slow_cold, sigma of 50 samples | extracted | met |
| Least VDS - VDSsat over core, clamp, trim and distribution devices carrying over 1 nA, 2.2 V, slow, 0 C | at least 0 | 353.1 | mV | slow_cold | extracted | met |
| Verilog-A model against transistors, trimmed output current | at least -2, at most 2 | - | % | - | - | not measured |
| LU.b: N+ outside a well farther than 20 um from a substrate tie, own script | at most 0 | 0 |  | tt | GDS of both drawn cells | met |
| Wide-metal spacing on Metal1 to TopMetal2, own script | at most 0 | 0 |  | tt | GDS of both drawn cells | met |
| Supply ramp: ready flag high at any time in the first 2 us (0 or 1) | at most 0 | 0 |  | tt | extracted | met |
| Trim code loaded after ready: lowest output while ready is high, against the lower of the finals before and after | at least 80 | 84.93 | % | fast_hot | extracted | met |
| Start node in operation, which keeps the clamp reverse biased and the start device off | at most 100 | 36.714 | mV | fast_hot | extracted | met |
| Start-up clamp current in operation | at most 0.5 | 0.00041365 | nA | fast_hot | extracted | met |
| Ready flag, core comparison: sigma of its settled margin over its mean (at least 5 sigma) | at most 0.2 | 0.087798 |  | slow_cold, sigma/mean of 50 samples | extracted | met |
| Ready flag, core comparison: settled margin on every sample | at least 2 | 17.047 | % | slow_cold sample 23 | extracted | met |
| Ready flag, reference comparison: settled margin on every sample | at least 2 | 9.4274 | % | slow_cold sample 32 | extracted | met |
| Ready flag, reference comparison: sigma of its settled margin over its mean (at least 5 sigma) | at most 0.2 | 0.11658 |  | slow_cold, sigma/mean of 50 samples | extracted | met |
| Supply steps of 10 us inside 2.2 to 3.6 V: lowest output while ready is high, against the lower of the finals before and after | at least 80 | 97.23 | % | tt | extracted | met |
| Supply steps of 1 us inside 2.2 to 3.6 V: lowest output while ready is high, against the lower of the finals before and after | at least 80 | 78.31 | % | slow_cold | extracted | missed |
| Drawn core alone: crossings of its broken-loop curve with the unit-slope line | at least 1, at most 1 | 1 |  | tt | extracted, pietrim_core alone | met |
| Extracted array with a fixed feed: largest step between adjacent codes, against the current at the lower code | at most 3 | 2.4998 | % | fast_hot | extracted, pietrim_trim alone | met |

The last two rows are from the drawn cells' own configurations (`signoff/pietrim_core.toml`,
`signoff/pietrim_trim.toml`) in the same run.

The two rows not met:

- 1 us supply steps: 78.3 % at slow_cold against at least 80 %, on the step from 3.6 to 2.2 V;
  the 10 us steps read 97 % or more. Three attempts are in `doc/failures.md`. The flag drops for
  1 to 10 us on such edges, which is the safe side. The step bench also prints the overshoot
  after each step: up to 2.2 % on the 10 us steps and up to 15.2 % on the 1 us step from 2.2 to
  3.6 V (slow_cold).
- The Verilog-A model and its row are not built yet.

Of the stretch goals, drift (-9.97 % at ff_wcs against +-10 %) is met, while ramp settling
(64.7 us) and release settling (38.7 us), both at ff_wcs against 20 us, are not; the locked
rows on them (100 us) are met.

The whole run took 34 minutes on 8 cores. The CI log ends with each bench's summed ngspice time;
in this run the loop sweeps (600 runs) took 5328 s, the trim sweeps (150 runs) 3754 s, the
ramps 1783 s, the mismatch runs 1245 s and the releases 1209 s.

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
- `trim` is the production trim procedure. `python3 -m pietrim.trim pick untrimmed.csv codes.csv`
  reads each die's untrimmed current at the centre code (`die,current_nA`; the header names the
  unit, A to pA, with or without a byte-order mark), picks s = round-half-up(56 · 100 nA / I - 56)
  limited to -16..15, and writes `die,code,status` with status ok, below_range or above_range.
  `python3 -m pietrim.trim check codes.csv measured.csv final.csv` reads the current measured on
  each die at its picked code (`die,code,current_nA`), predicts the neighbouring codes' currents
  from the units on, steps by one towards 100 nA at most twice while a step comes closer, and
  writes `die,code,current_nA,status`: pass within 4 % (the edge included), out_of_range at -16
  or 15 or after a limited pick, fail otherwise. A current that is not finite, not positive or
  outside 30 to 300 nA, a die listed twice or in only one of the two files, a code outside
  -16..15 or other than the picked one, a status that pick does not write, or an output that is
  an input, a folder or in a folder that is not there stops either command, and nothing is
  written. The old form `python3 -m pietrim.trim dies.csv codes.csv` still runs pick.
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
