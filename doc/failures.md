# Design failures

Each entry says what failed, why, and what changed. Figures are from single-bench runs at the
corner named (`signoff sim signoff/pietrim.toml BENCH --corner CORNER`) or from the block-level
decks used while each cell was designed.

## Core

**Loop gap under 30 mV with a plain inverse Widlar.** With M2 and M3 at 4u/2u and M1 at
0.3u/14u the broken-loop slope was 0.30 to 0.42 and the gap fell to 27.5 mV at fast_hot 3.6 V
70 C. In moderate inversion G is about 2 (gm/I of M1)/(gm/I of M2), and a larger overdrive on M1
needs a larger VSG2 + VSG3, which lowers gm/I of M2 again, so sizing alone does not get below
about 0.3. A kit rhigh under M4 (now 215 um, about 0.64 MOhm) divides its transconductance. The
slope is now 0.10 to 0.20 and the gap at least 40 mV over the corners.

**Core current strongly CTAT.** The M1 branch measured +32 % at 0 C and -40 % at 70 C against
27 C. The degenerated M4 branch is a balance of a PTAT term (dVGS over the resistor) and the
CTAT loop, and measured +3.6 % and -8.2 %, so the trim reference copies M4 instead of M5.

**False crossings at slow_cold.** One point of the DC sweep at 2.2 V 0 C failed to converge
and read as two extra crossings. The loop deck now runs with 1 TOhm shunts, gmin of 1e-13 and
more iterations, and converges at every point.

**Slow start from a supply ramp.** The pull-up alone charged st and its stack in 30 to 50 us,
and at slow_cold the clamp's few nanoamperes then took another 30 us to turn the loop around.
Two 10u/10u PMOS gates from vdd to st lift st during the ramp, and a start device (NMOS on py,
gate on st) turns M1 on directly. The core now runs about 12 us after the ramp starts at
slow_cold.

**Stalled release from zero current.** Gear integration with 10 TOhm shunts stopped with
"timestep too small" when the forced state was released, and later the initial operating point
with the forced nodes failed. The transient decks use gear with gmin of 1e-13 and 1000
operating-point iterations and no shunts.

**Trim range lost at the crossed corners.** With rhigh under M4 the untrimmed output at 27 C,
3.3 V read 77.2 nA on a nominal ff die with wcs passives and 137.1 nA on an ss die with bcs ones
(the trim bench with `--at temp=27 --at vdd=3.3`), against the 78.9 to 140 nA the array covers,
because the degenerated current follows the rhigh sheet (-25 to +25 %). R4 is now rppd (-10 to
+10 %). With rppd alone the drift reached -16.6 % at 70 C, since rhigh's -0.23 %/K had been
holding it up. Widening M4 to W/L 4 (weak inversion) makes the loop's dVGS lean PTAT and brought
the drift back to -9.9 to +5.7 %; the crossed corners now read 89 and 119 nA untrimmed and the
trim range keeps at least 3.8 LSB over 30 samples at every corner.

**Flag comparisons too narrow.** The core comparison read 3.6 % sigma at tt over 20 samples,
about 6 sigma at a 22 % margin but under 5 sigma at slow_cold. Turning off the mismatch of all
devices but one (`mm_ok=0` on the rest) showed M4 alone giving 2.1 %, more than the sink, M2 and
the pq copy. M4 is now 40u/10u (400 um2), M2 and M3 16u/8u, and both comparisons keep over 7 sigma.

**Start path fired by a fast supply step.** A 1 us step from 2.2 to 3.6 V lifted st to 1.16 V
through the kick capacitors, the start device pulled py down and the outputs overshot by 98 %.
The kick capacitors now drive their own node, which reaches st only while loop_out is low and is
held at ground by two copies of M5 while the core runs; the overshoot is now 6 %.

**pq's well junction left out of both views.** M3 sits in its own n-well on pq (18.3 x 11.72 um),
and neither PSP nor Magic's extraction on this kit gives that well's junction to the substrate, so
every run had pq about 27 fF (at 2.7 V of reverse bias; 49 fF at zero) light to ground. With the
kit's n-well diode added at the level above, the 1 us supply steps at slow_cold dipped the
outputs to 71.8 % while rdy was high, against 78.3 % without it, and rdy dropped for 6.2 us
after a 10 us step, against never (`signoff sim signoff/pietrim.toml step --corner slow_cold`,
extracted core and trim, both runs on the same tree). A falling supply must pull pq down through
M3's 40 nA, and 1.4 V/us on 30 to 45 fF asks for 42 to 63 nA. We looked for other devices in wells of
their own (PMOS bulks in all four netlists, n-well shapes in both GDS): M3 is the only one, and
the wells bench now counts any such well that has no diode.

We then took pq's coupling off ground. pq's route between blocks now runs between vdd lines,
as tref's and py's do, which brought the same run to 76.7 % with rdy never low after a 10 us
step. The diode then stalled the drift bench's 0 C deck at tt 6.9 us into the supply ramp
('timestep too small' in the diode's series resistance), so the junction now stands as a plain
33 fF capacitor, the diode's largest value over the bias pq sees in operation (26 to 33 fF from
1.2 to 3.0 V, 0 to 70 C, and no leakage above the simulator's gmin). With it the drift deck runs
and reads as before the junction (-9.15 and +5.34 %), and the 1 us steps at slow_cold read
75.6 %. Inside the drawn core pq has only 1 fF to vss. Moving M3 into the vdd well would remove
the junction, but the body effect on M3 raised the untrimmed output at tt from 103.1 to 135.2 nA
and cut the saturation margin at slow_cold from 354 to 170 mV (schematics, M3's bulk tied to
vdd, `signoff sim ... top --corner tt --schematic` and `headroom --corner slow_cold
--schematic`), which takes the trim range away, so M3 keeps its own well.

## Trim mirror

**Line regulation at fast_hot.** With the feed drain directly on tref the block alone gave
1.28 %/V, from gate-induced drain leakage of the feed device at 3.6 V 70 C. A 1u/1u NMOS diode
between tref and the feed drain drops about 0.9 V and brought it to 0.46 %/V.

**Second stable state from the TC share.** A weak-inversion dVGS share over a 3.33 MOhm rhigh
flattened the drift to within 3 %, but its own loop gain at zero current was 2.1, so with the
feed off it held itrim at about 3.4 nA at slow_cold. It also slowed the slow_cold ramp to
154 us. It was left out, since the degenerated feed already keeps the drift within 11 %.

**Output dips after a code change.** Switching segment gates between vdd and tref shared charge
onto tref and dipped itrim by 70 to 98 % for 15 to 30 us, and the code sweep read some codes
before they had settled (lsb_pct 4.3 % at tt). The array now keeps every unit on tref and
steers segment drains to itrim or to a dump.

**Glitch from the dump.** With the dump on vss an off segment's drain sat at 0 V and had to be
charged to the itrim level when it joined, which dipped the outputs to 55 % for 0.5 us. The dump
is now a diode like the distribution input, and the dip is 93 % at worst.

**Slow reference.** tref carries about 3 pF of unit gates and slewed for 45 to 60 us at
slow_cold on 39 nA. The feed is now two M4 fingers (about 78 nA) into the same 44 reference
units, so a unit carries about 1.8 nA and itrim is about 100 nA.

**Outputs dip on a supply step.** A 10 us step from 3.6 to 2.2 V dipped the outputs to 77 %
with rdy high. The cause was displacement current, not slewing of the gate nodes: as vdd falls,
the drain junctions of the 56 array units (drains at itrim, to their n-well at vdd) and the large
MF drain (which followed tref through the 1u/1u diode) pull about 10 nA out of the signal path,
the same at twice the bias current. Array drains are now steered to isum and dsum, each held by a
PMOS cascode on py, so they follow vdd; MF has an NMOS cascode on a fixed vbf in place of the
diode; tref's route runs between vdd lines. The dip is now 96 % (10 us) and 92 % (1 us).

**Slow start from a 4 nA cascode bias.** A first cascode bias of two diodes on its own 4 nA sink
charged its gates in 20 to 30 us and pushed the ramp settling to 61 us at slow_cold. The array
cascodes now sit on py and vbf comes from a copy of M2, and the ramp settles in 34 to 56 us.

## Distribution mirror

**Line sensitivity of a plain NMOS mirror.** MN2's drain followed vdd and gave 1.1 %/V and
+2 % error. An NMOS cascode with a VGS + VGS bias stack fixed it.

**No headroom with a wide-swing cascode.** A single-diode cascode bias left about 0.1 V on the
outputs, because the devices run in weak inversion and the cascodes have body effect. A plain
master diode with a two-diode replica stack replaced it.

**Cascoded input diode.** It needed a 0.16 to 0.30 V window on its cascode gate, which no diode
sets reliably, so the input diode is plain.

## Ready flag

**rdy rose to 0.15 to 0.28 V early in the ramp.** st lags a fast ramp, the copies' drains
coupled the decision nodes up while the sinks were still off, and the pq-driven pull-up leaked.
A power-on node (por, a 37 fF MIM to vdd discharged by an NMOS on loop_in) holds rdy low, the
output pull-up hangs on tref, and rdy now stays below 30 mV.

**rdy late.** Large sink gate area on loop_in and Miller capacitance on the decision nodes made
rdy rise at 82 us at tt. The sinks were cut to the least area for 1.5 % sigma and PMOS cascodes
hide the copy drains.

**One mismatch sample never ready.** With an 8 % margin on the core comparison, one of 20 tt
samples never asserted rdy, because M2 and M4 mismatch moves the margin by about 4 % sigma. The
core comparison now has a 15 % margin. The 80 % check rests on the reference comparison, which
keeps 8 %.

**rdy too weak for its route.** rdy's high side was a PMOS on tref (15 to 20 nA) through four
series PMOS, about 100 us to half the supply into 1 pF. The NOR's output is now an inner node
with a keeper for hysteresis, followed by a long inverter and a push-pull stage; rdy's edges
into 1 pF are 0.07 to 0.29 us at the five corners (`signoff sim signoff/pietrim.toml step`).

**Outputs dipped with rdy high on 1 us falls.** Only por blanked rdy, and only on rising edges,
while the comparisons saw a falling edge's dip 2 to 3 us late: 78.3 % at slow_cold. A
falling-edge detector now pulls rdy low: a node held just under vdd lags the falling supply on
its capacitor, and a PMOS from it outruns a small sink on loop_in. The first version charged
that node through a diode alone, which left it 0.37 to 0.43 V under vdd and fired only 0.42 to
0.49 us into the edge; a weak PMOS on tref now keeps it 0.12 to 0.17 V under vdd, and the diode
only recharges it after power-up (stand-alone decks of the detector and of the 3.6 to 2.2 V
edge).

**rdy dropped after 10 us falls.** With the keeper in place, pq's lag on a falling 10 us edge
took the core comparison past its 22 % margin, and rdy fell for 2.8 us at tt, 6.2 us at
fast_hot and 8.3 us at ff_wcs (step bench). The core comparison's first stage now has a weaker
pull-up (0.3u/10u) and 24 fF, so it reports not ready only after about 12 us of deficit, and
fast events are left to the detector; rdy then stays high through every 10 us step at the five
corners.

**Detector tripped by a 10 us edge.** The detector trips when the supply falls faster than its
sink can discharge the held node, and with the held node's 54 fF MIM plus the 8 fF of MDT's own
well junction (added when the wells check found that well) that threshold fell under the
0.14 V/us of a 10 us step at ff_wcs: rdy low for 7.3 us (`signoff sim ... step --corner
ff_wcs`). The MIM is now 24 fF, which puts the threshold near 0.3 V/us, twice the 10 us edge:
rdy stays high through 10 us steps at tt, slow_cold and ff_wcs, and the 1 us steps read 87.9 %
at slow_cold, 91.8 % at tt and 94.5 % at ff_wcs, against 93.6 to 95.7 % with the larger MIM and
no well junction.

## Production trim

**Dies passed on predicted currents.** The trim check took the current measured at the picked
code and stepped on currents predicted from the units on, so a die was passed at a code that was
never measured: 93 nA at code 0 stepped to +2 and passed at a predicted 96.3 nA, although a die
7 % off what its pick expects has an array that does not follow its units. The sign-off's trim
bench meanwhile ran another procedure on the measured code sweep. Trim now runs in measured
rounds: each step is measured, a step that measures no closer is undone, every status comes from
the current measured at the final code, and a die more than 1.5 LSB from its pick's expectation
fails. The benches call the same functions, and at tt the die picks -1 and passes at 99.94 nA
(`signoff sim signoff/pietrim.toml trim --corner tt --samples 0`).

## Benches

**Code sweep read one code late.** Each window of the first trim sweep ended at the moment the
next code was loaded for the window's own code, so it read the previous code (the untrimmed
current at tt read 98.5 nA against 100.3 nA from the top bench). The schedule now loads each
code one window before it is read, and a pytest case checks every window against its load time.

**Device listing cut names short.** ngspice's `show` prints at most 20 characters of an
instance path, so long names could not be matched. The macro's instances have short names
(x1.xo.xc.xm4) and the headroom reader fails on a name it finds cut short.

**Stalled transients with a coarser print step.** `tran 1u` or a maximum step of 2 us made
ngspice stop with 'timestep too small' on about half the mismatch samples, early in the ramp or
in the first tens of microseconds, with gear and with trap. ngspice sets its least step to
1e-11 of the maximum step, and these runs need steps near 1e-18 s to get past a few points, so
the transient decks keep a 0.1 us step and save time by shorter runs instead (the trim sweep now
settles for 150 us and holds each code for 12 us).

**Headroom bench blind on a drawn cell.** The bench picked out stack members, the kill device
and the segment switches by their schematic instance names, and the clamp current by a device
probe; an extracted cell renumbers its devices, so both came back empty. The reader now takes
the netlist that ran and chooses devices by their connections: a series stack is judged by its
member with the most vds, and the kill device, switches and clamp are named by gate and channel
nets.

**Release stalled on one sample after extraction.** In the first CI run on the extracted cells,
the release from zero current at slow_cold, sample 3, code -16, stopped at 3.9 us with
'timestep too small' on node vdd. The benches fed vdd through 10 Ohm with no capacitance of its
own, which left it the stiffest node of the circuit. The consumers' load file now gives the
supply 10 pF of decoupling, as the microcontroller's supply has, and the run completes; the
ramp and zero rows then passed on every sample at their three corners.

**Drift deck stalled at fast_hot after the decoupling.** The next CI run (with the 10 pF)
stopped the drift bench's 0 C deck at fast_hot at 3.6 us into the supply ramp, 'timestep too
small' on node iout0; every other run passed. Neither reltol=1e-4 (already in the header) nor
gear alone carried it; an absolute current tolerance of 0.1 pA (abstol=1e-13) in the decks of
the command benches did, with the same currents at 27 C to five digits and the same run time
(a stand-alone run of the trim sweep and the 27 C deck, fast_hot).

**Step deck stalled on the schematics.** Run with every block as a schematic (`--schematic`), the
step bench stopped at tt at 300.6 us, on the edge from 2.2 to 3.6 V, with 'timestep too small';
the extracted runs of CI never did. The deck now uses the zero deck's tolerances (abstol=1e-13,
chgtol=1e-16). The schematic run then reads 97.1 % and 93.5 % at tt, and the extracted runs
moved by at most 0.03 % (78.34 % at slow_cold against 78.31 %, CI runs at 99fc4eb and 9fd2ac7).

**Crossings study refused one sample.** `signoff sim --samples 1` is refused (0, or 2 or more),
and `--samples 0` leaves out the loop and zero rows, which carry samples. The study runs two
fixed-seed samples.

**Stalls after the flag's redesign.** The first CI run with the push-pull flag and its
falling-edge detector lost runs to the solver: the broken-loop sweep at 70 C (147 of 600 runs,
at tt, slow_cold and ss_bcs: no operating point at loop_in = 22 mV), and 'timestep too small' in
the drift deck at tt, one trim sweep at ff_wcs, one match sample at tt and the model's 10 us ramp
to 1.45 V at tt. Every transient deck now runs with abstol 0.1 pA and chgtol 1e-16, as the zero
and step decks did, which carried each of those runs (reproduced from their run folders). In the
sweep, the failing points lie at loop_in under 0.1 V, where the core is off and the detector's
fall node had no path to ground but leakage (MFS's gate is loop_in), so the chain vdd, MCD, held,
MDT, fall was set by picoamperes, and ngspice's fallback, a pseudo-transient operating point,
stopped with 'timestep too small'. A longer MCD (0.3u/4u) cut the failures from 147 to 13 of 180
runs at 70 C on tt, slow_cold and ss_bcs, gear integration for the fallback to 1, and removing
MCD to none, but without MCD held charged too slowly after power-up (79.7 % on the 1 us steps at
ff_wcs); shunts of 0.1 TOhm also converged but moved the gap by up to 1.2 mV. The fix is in the
circuit: MFT (0.3u/2u, gate on st) holds fall low while the core is off, and is off in operation
(st under 40 mV). With it the loop bench converged on all 30 samples at tt, 70 C, 2.2 V, where the
13 failures had been, and the step and ramp rows at slow_cold and ff_wcs did not move (`signoff
sim ... loop --corner tt --at temp=70 --at vdd=2.2`; `step ramp --corner ff_wcs,slow_cold`). MCD
stays at 0.3u/4u and the loop deck keeps gear for the fallback.

**Zero release stalled on the flag's PMOS stack.** The CI run at d515773 lost two of the 35
zero runs to 'timestep too small' (slow_cold, sample 1 at code 0 and sample 4 at code +15, about
4 us after the release). The zero deck holds the core at zero current through its operating
point with 1 TOhm shunts, and those shunts also pulled the three nodes inside the flag's stack on
pq (MPC1 to MPC4) to 0 V, where a die at zero current holds them at vdd: all four devices are
off, and only their off-current and n-well junctions, both from vdd, reach those nodes. After
the release pq fell and MPC3 charged its node from -0.3 V to 2.1 V within 0.3 us, and ngspice
stopped there. The deck now starts those three nodes at vdd with the rest of the zero state; all
35 runs then finished, with the rows and the stretch figure where they were (`signoff sim
signoff/pietrim.toml zero`: release settling 23.5 to 38.5 us, ready 25.8 to 32.0 us). A 20 ns
largest step also carried both runs, at four times the run time, and was not kept.

**Release figures from a state with tref below vdd.** The zero deck held the loop node at 0 V and
py, pq, st and the flag's stack nodes at vdd, but left tref to the 1 TOhm node shunts, which
pulled it to 3.01 V at tt, 3.3 V and to 2.09 V at ff_wcs, 2.2 V (that deck's operating point,
`signoff sim signoff/pietrim.toml zero --corner tt,ff_wcs --samples 0`). A die at zero current
has no current in the trim mirror's reference diode and holds tref at vdd. tref carries about 3
pF of unit gates that only the feed's tens of nA pull down, so the release figures fell short of
what a release from zero current takes: up to 28.8 us in the rows and 38.5 us in the stretch row
(CI run at 23657dd). Without mismatch, the worst of the three codes was 23.8 us at tt and 38.5 us
at ff_wcs from that deck, and is 46.4 and 46.6 us from tref at vdd (CI run at 397a1e1). The deck
now starts tref at vdd with the rest of the zero state, the release rows of the datasheet name
that state, and a test holds it to the deck's .ic lines. In the CI run at 397a1e1 a release
settles in 33.4 to 54.7 us and rdy stays high from 35.4 to 55.5 us (100 us allowed), and no
output is under 95.9 % of final while rdy is high.

## Layout

**Extra NMOS in LVS (core).** M4's dummy fingers had their gate on vss and their diffusion on
tail, and only a device with drain, gate and source on one net is dropped as a shorted dummy.
The dummy gates now go to tail.

**M1.d on thin fingers (core).** The inner contacts of the 0.3 um fingers of the pull-up and the
M1 stack carried only 0.042 um2 of Metal1. Each has a 0.44 x 0.21 um pad.

**No EXTBlock on rppd (core).** Magic writes rppd without EXTBlock (111/0), which the KLayout
deck needs to recognise the resistor. The layout rule draws it over each resistor's pSD after
Magic has written the GDS.

**Array rows cut off their nets (trim).** The isum and segment buses stopped at the periphery's
height, above the lowest array rows, so rows 1 to 6 were open. The buses now start below row 1.

**MF dummy fingers (trim).** The far dummy was unconnected because the feed rail ended at MC,
and with gates on vss neither dummy was dropped by LVS. They were then tied wholly to feed,
which put their gate area (about 0.3 pF) on the cascoded feed drain; a 1 us supply step from
3.6 to 2.2 V dipped the outputs to 73 % with the extracted cell against 92 % on the schematic.
MF's outer strips are now sources and the dummies sit wholly on tail (77.5 %).

**M2.c1 and NW.e1 (trim).** The itrim Metal2 ended flush with its via, and the n-well enclosed
the 1 um end ties by 0.6 um against 0.62 um. Both were extended.

## Supply steps of 1 us (three attempts)

The row on 1 us supply steps (lowest output while ready is high, at least 80 % of the lower
final) is met on the schematic (92 %) and missed on the extracted cells, best 77.5 % at
slow_cold on the step from 3.6 to 2.2 V in the runs of the attempts, 78.3 % in the CI run at
baf7126. The 10 us steps read 95 % or more everywhere.

1. Steered array drains on cascodes held by py, a cascode on the feed, tref's and py's routes
   between vdd lines (schematic 92 %, extracted 73 %).
2. MF's dummy fingers moved from the feed drain to tail (extracted 77.5 %).
3. A 300 fF hold capacitor on vbf, so that the feed cascode's gate rides out the pq lag
   (extracted 79.2 % in a stand-alone run at slow_cold; not kept, since it still misses and
   slows the bias).

In the extracted runs the reference and the output diode lag the edge by 10 to 20 mV for a few
microseconds, which in weak inversion is a 25 to 50 % current error; closing the gap needs a
faster reference path than 80 nA can charge, and the row stays open with its best figure.
The row was later met by another route: rdy now falls on a fast falling supply edge before the
outputs dip (the falling-edge detector under Ready flag), so the dip no longer counts.

## Model

**Model's flag asserted at 70 % of final.** The first start-up fit took tau from the time the
mean output reached 63 % of final after the supply passed 2 V, and set the ready share from the
transistors' ready time. The transistors' rise is a delay followed by a fast edge, not a first
order, so at tt that gave tau 37.5 us and a ready share of 70 %: the model's rdy would rise
while its outputs were at 70 % of final, which the macro never does. tau now puts the model's
2 % settling at the transistors' own (tau = settling time / ln 50), which gives 9.4 to 14.2 us
and a ready share of 98 % at every corner, and the bench runs the model on the same ramp to
show its settling and ready times against the transistors'.

**Model judged at its own fit point.** err_pct compared the views at 27 C, 3.3 V, where i0 is
the transistors' own current, so only the array's linearity was tested, and a sign slip in tc1
or kv1 would have passed. It is now taken at the corner's own temperature and supply (50 C,
2.7 V at tt): -0.114, -0.044 and -0.168 % at tt, slow_cold and fast_hot (model bench).

**Start-up checked on its own fit ramp, with vmin fixed.** On a 1 ms ramp from 0 V at tt the
model raised rdy at 652.8 us (2.15 V), the transistors at 450.4 us (1.49 V), 45 % apart. The
transistors' core starts at a rate rather than at a threshold: it takes 260 us at a static
1.0 V, and starts at 1.37 V on a 1 ms ramp and at 1.72 V on a 300 us ramp. The model now
integrates the supply above vstart to start its core, then follows the reference's slew and
edge, with every start-up parameter fitted on 10 us ramps and a slow rise from a held supply.
On the 1 ms ramp its ready time is +0.12, +1.06 and +0.93 % from the transistors' at tt,
slow_cold and fast_hot, and -0.88 and +4.65 % at ss_bcs and ff_wcs, where no row holds it
(`make model-sweeps` at 23657dd).

**Output compliance not fitted.** vsat was fixed at 0.2 V, so at slow_cold an output 0.2 V under
vdd read 76 % in the model against 99.7 % in the transistors. It is now fitted from outputs held
20, 50 and 100 mV under vdd (60 to 71 mV), and the model gives 99.7 % there.

**Equal time stamps in the model's waveforms.** With seven digits a 200 us run at fast_hot wrote
its last two points as the same time, and the waveform reader refused the file. The model bench
writes twelve.

**Coarser step on the 1 ms ramp.** A 0.5 us step cut that run four times but stalled the
transistors at slow_cold as rdy rose ('timestep too small' on iout0), so the ramp keeps 0.1 us.

## Start-up within 20 us, stretch goal (three attempts)

A 10 us supply ramp settles in 40 to 56 us on the schematic (up to 65 us extracted) and a
release from zero current in 17 to 29 us. Two nodes are slow, each about 3.6 pF of gate: tref,
with 129 unit gates of 2u/8u on it (array, reference diode and the flag's copies), which only
the feed's 64 to 95 nA can pull down, and the loop line, with M4, MF, the flag's sinks, M5, Mk
and Mrst. During a ramp tref follows vdd and must then fall by its whole VSG (0.40 V at ff_wcs,
0.64 V at slow_cold): 19 to 25 us of slew, and three to four C·nUt/I time constants more to
come within the 1 mV that is 2 % of a weak-inversion unit. At tt the core runs by 14 us and the
rest is the tref slew. At ff_wcs the 0.5u/5u start device holds py at only 1.04 V, the kill
turns st off at 18 us with I5 near 4 nA, and the loop line crawls the last 0.1 V on tens of nA.

The attempts were run on the schematics at every corner, `--samples 0`, against the unchanged
schematic run the same way; each keeps the change before it. Their release figures, and the 17
to 29 us above, come from the zero deck of that time, which let tref start below vdd (see
'Release figures from a state with tref below vdd'), and were not measured again from tref at
vdd, where the drawn macro releases in 33 to 55 us (CI run at 397a1e1).

1. Start device Mst 2u/1u: the core runs within 1 us of the end of the ramp. Ramp 40.0 us at
   ff_wcs (43.3 us worst, slow_cold), release 22.2 us at ff_wcs and 24.1 us at fast_hot, where
   the handed-over core overshoots. No other row moved.
2. Kill device Mk 3u/10u (k = 1.5), so the start path acts longer: 0.3 to 1.2 us gained, st
   in operation up to 55 mV at fast_hot against 100 mV.
3. A third kick capacitor, with Msw in its own n-well on kick so that its body effect no longer
   holds the stored charge back from st: the feed is overdriven (200 to 500 nA for a few us).
   Ramp 32.8 us at ff_wcs (41.4 us worst), release 18.9 us at ff_wcs and under 20 us at every
   corner but fast_hot (24.3 us). A 1 us supply step at fast_hot then fires the start path
   (169 % overshoot), the fault that the reset device Mrst was added to prevent.

The ramp's floor is the core's start plus the tref slew, C·VSG/I_feed: about 33 us at tt and
38 to 40 us at ff_wcs and slow_cold. A feed three times larger would add about 0.16 uA of Iq and
raise the slew rate only about 1.8 times, because every extra unit of feed needs its reference
unit, and the kill threshold (st_low at fast_hot needs k of at least 1.25) ends the start path
at a third of the final current. A tref of a third of the area would need unit sigma 1.7 times
higher, which the trim-step and flag-matching rows cannot take. Both stretch goals stay open
with the drawn core's figures. Attempt 1 is worth taking into the core's next layout, since it
cuts the ramp by a quarter at no cost to a row.
