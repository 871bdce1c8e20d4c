# Design failures

Each entry is a failure met while building the design, what caused it and what fixed it.

## Sizing tables and coefficients

**gm/ID lookup landed on a false peak.** At ss_cold the PMOS table has a small bump in gm/ID
near threshold, and the first crossing of a requested gm/ID sat on it. The lookup now takes the
crossing at the highest VGS, which is on the monotonic side of the curve.

**Rounded second-integrator capacitors moved the NTF.** Rounding C4 and CF2 to whole units on a
fixed scale changed the loop gains by more than the tolerance. The realisation now lets the unit
scale of each integrator float by up to 5% and picks the scale with the smallest gain error.

**Gain lists given as strings were converted silently.** A list such as `["0.5", "1"]` passed as
numbers. The loop now requires a numeric dtype and fails with a clear error otherwise.

## First OTA and integrator

**The first integrator slewed for 55 ns.** The folded cascode's output branches carried only
15 µA against 40 µA in each input device, so a rising output could only be charged by 15 µA and
v1 ramped at about 5 V/µs a side (integ1_settle at tt, 96 ns). The top sources now carry 40 µA over
80 µA sinks, so the output slews at 40 µA either way.

**More branch current cost 3 dB of gain.** The kit's NMOS has gm/gds near 22 at the 0.2 to 0.35 V
that the cascodes and sinks see, so tripling the branch current took the DC gain to 53.8 dB at
tt. Cascodes at L = 2 µm and sinks at L = 6 µm brought it back to 57.5 dB.

**Longer cascodes cost phase margin.** Cascodes at L = 3 µm gained another 1 dB but their
fold-node capacitance left 52.6° in phi1 at ss_cold. They stay at L = 2 µm.

**Finger width moved the common mode.** Sink fingers of 4 µm against a 2 µm replica in the bias
put CMC 29 mV below VBN, outside the operating-point check. The replica now uses the same finger
width, trimmed to 5.4 µm.

**The integrator settling figure included the closing edge.** The final value was taken where
phi2 crossed VDD/2 on its way down, by which time the opening switches had moved v1 by 0.4 mV,
more than the 0.27 mV band. The figure read the whole of phi2 (96 ns) whatever the OTA did. The
window now ends where phi2 starts to fall (95% of VDD), and the same run reads 44.5 ns at tt.

## Loop and rejection benches

**The loop benches loaded the OTAs with the wrong comparator.** A grounded 0.45 pF stood for the
floating 9 and 11 unit summing array. A hand copy of the array then stood in, with its bottom
plates on phi1 where the comparator's follow phi2 low. The benches now instantiate the comparator
itself, with LAT low, and read the same figures to 0.01 dB and 0.01 degree at tt and ss_cold.

**Opening the loop at the gates removed gate loads.** Breaking the loop at the OTA inputs and at
CMC took the input and sink gate capacitance off the summing and control nodes, so the
common-mode crossover read 18 to 20 MHz instead of about 11 MHz. Both loops now use Middlebrook's
voltage and current injection.

**Floating summing nodes lost the ss_cold operating point.** The comparator's summing nodes had no
DC path, and the fallback left the tail out of saturation, which the operating-point check
caught. Bench-only paths below 1 Hz now hold them, and at ff_hot the CMC servo resistor is 1 MΩ
because gate leakage of the larger sinks dropped 0.3 V across 1 GΩ.

**Mismatch PSRR read 10.6 dB.** With the switches frozen in phi2, the summing nodes had only a
1 TΩ path, so mismatched gate tunnelling currents of the switches integrated on Cf1. In
operation Cs1 returns each summing node to VCMI every phi1, and the modulator loop holds v1 at low
frequency. The PSRR bench now has the switched-capacitor equivalent of Cs1 (130 kΩ from each
summing node to VCMI) and 59 kΩ across each Cf1 for the loop's own feedback, 2/(Cf1 fs). The
plan asked for 1 TΩ or more across each Cf1; with that and the 130 kΩ the loop was open below a
few hundred hertz and mismatch drove the outputs to the rails. The worst of ten samples now reads
65 dB at tt.

## Clock generator

**LAT overlapped the start of phi1.** LAT was made from P1B, which falls one stage after P1
rises, so LAT stayed high 0.26 ns into phi1 at tt and 0.48 ns at ss_cold. LAT is now also gated by
the early complement of P1.

**Delay capacitors leaked in power-down.** The NMOS gate capacitors of the delay RCs sit in
inversion when the phases rest, and drew 18 to 42 nA each at ff_hot. The delays now use PMOS gate
capacitors only, which rest at zero gate voltage.

**Delayed phases were over 1 ns late at ss_hot.** A version checked at tt, ss_cold and ff_hot
lagged 1.09 to 1.15 ns at ss_hot, the slowest corner for this RC. Shorter delay resistors and
balanced thresholds put every lag between 0.56 and 0.96 ns at all four corners.

## Comparator

**Latch kickback swamped a 1 mV input.** With the summing capacitors' bottom plates switched off at
the fall of phi1, both plates floated while the StrongARM fired, so the summing nodes saw only
their parasitics. The drains of the input pair kicked them by 35 mV (run at tt), and the decision
followed the kickback instead of the input. The bottom plates now stay on v1 and v2 until phi2
rises, so the integrator outputs hold the summing nodes through the decision.

**The last bit won every small decision.** The SR latch was driven straight from the StrongARM
outputs. The latch output that had to flip coupled back through its gate into the StrongARM output
on that side and held it up, so at 0.5 mV the comparator repeated its previous decision (runs at tt
and ss_cold). Inverters now sit between the StrongARM and the latch.

**DONE showed the previous bit for a moment.** DONE was formed from the StrongARM outputs and the
latched bit. When the StrongARM fired, DONE rose about 20 ps before the latch flipped, so the
reference switches would have seen last cycle's bit. The reference switches now take the
StrongARM decision itself (held while LAT is high through phi2), and DONE is the exclusive-or of
its two sides.

## Benches

**The powerdown bench did not parse.** ngspice has no `round()` for parameters; it now uses
`floor(x + 0.5)`. The operating point of two macro copies started at full supply then failed every
gmin and source step, so both supplies now ramp from zero with EN low.

**Operating point failed on the whole loop.** The comparator's summing nodes and the virtual
grounds have no DC path while their switches are open, and gmin and source stepping both failed.
The transient benches of the loop add `rshunt=1e12`, a 1 Tohm shunt on every node, which draws
about 1 pA and lets the operating point solve.

**The sequencer counted every clock edge twice in the modulator bench.** The bridge into the
Icarus sequencer had a band between its low and high thresholds, in which it passes X. Verilog
takes both 0 to X and X to 1 as rising edges, so VALID came after 42 cycles instead of 84 (run at
tt, wake_us 8.1). The bridge now has a single threshold at VDD/2.

**The modulator bench ran for 19 minutes at ss_cold.** ngspice lowers the truncation tolerance
trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, and the sequencer's
bridges are such devices. On a 4 µs stretch of the bench that took the run from 44 s to 79 s.
The bench now sets `xtrtol=7`, which keeps the default for the transistors.

**The powerdown bench never finished at ss_cold.** Just after the 0.5 ns rising edge of EN,
ngspice either stopped with a time step too small at the EN node or crawled on for over 20
minutes (a whole sign-off run timed out there). EN now rises in 1 ns, and with a relative
tolerance of 1e-3 the ss_cold run takes 872 s and reads 4.6 nA. The falling edge of EN, which
enters power-down, is still 0.5 ns.

**The integrator settling bench lost its operating point at ss_cold.** With the bias and clocks
enabled from the first instant, no DC solution was found. The bench now ramps the supply and its
controls from zero and releases the reset after 24 cycles, once the bias has started, and reads
61 ns at ss_cold.

**Some figures could pass on a broken circuit.** A loop gain that never reached 1 was reported as
180 degrees of margin in every phase, so a dead OTA2 would have met its phase-margin row. The
decision margin took the last decision before each phi2d edge, however old. The settling figure
timed whatever v1 did, the bias start-up figure could settle on leakage, and the power-down figure
did not ask whether the macro had woken. Now only the reset phases may report 180 degrees for the
differential loop, every phi2d edge needs a decision within 20 ns, v1 must step by -2 vref CS1/CF1
within 10%, the start-up figure needs 50 uA in the OTA, and the power-down figure needs 100 uA
drawn while EN was high. Each withholds its figure otherwise.

## First OTA margins before layout

**The hot 1.08 V crossings missed the gain row.** ota1_loop read 54.1 dB at ss_hot_bcs and 54.3 dB
at ff_lv_hot against 55 dB, though every locked corner passed. At 1.08 V and 105 °C the output
sits at 0.54 V and the sink and cascode share it, and the kit's NMOS has gm/gds near 20 to 35
there. The input pair now runs at gm/ID 20 at ss_hot (400 µm a side), the sinks carry 70 µA of
input current against 40 µA of branch current instead of an even split, and the cascode replica
puts the fold node at 0.31 to 0.32 V at those crossings, where the gain peaks. The worst crossing
now reads 58.0 dB.

**The hot 1.08 V crossings lost the output devices' saturation.** In the crossing run of commit
18c7eb3, ota1_psrr gave no figure at ss_hot_bcs and ff_lv_hot: with the outputs 135 mV apart,
the low side's NMOS cascode was 17 mV (ss_hot_bcs) and 15 mV (ff_lv_hot) short of its replica's
saturation voltage, and the rejection in that state fell to 43.6 and 44.6 dB. The cascode
replica had put the fold node where the gain peaks, leaving the NMOS cascode 46 mV at balance
against the PMOS cascode's 76 mV. Widening the self-cascode's bottom device (XMNCB) from 0.55 to
0.65 µm, then 0.75 µm, lowered the fold: at 0.75 µm ff_lv_hot still missed by 4 mV, now at the
PMOS cascode, and the sinks kept only 15 mV there. With XMNCB at 0.7 µm and the PMOS replica's
XMPCB widened from 1 to 1.25 µm, which raises the sources' drains, every output device keeps at
least 22 mV at those crossings with the outputs 135 mV apart, and ota1_psrr reads 52.3 dB
(ss_hot_bcs) and 51.9 dB (ff_lv_hot), runs of `signoff sim crossings/yarrin_crossings.toml
ota1_psrr` on the working tree after commit 02fc8d0. The fold sits about 10 mV lower, and the
gain fell 1.2 dB, to 57.3 dB at ss_hot and 57.3 dB at both crossings.

**A faster OTA lost its phi1 margin.** Scaling every width and current by 1.5 took the
integrator settling from 72 to 50 ns at ss_hot, but the phi1 margins fell to 54 and 55° at
ss_cold_bcs, where the rsil resistor is smallest and gm 2.1 times that of ss_hot. The 2 µm NMOS
cascodes' gate capacitance on the fold node set the second pole. OTA2 had 59° there even before
(the locked corners showed 63.5°). The cascodes are now 1.5 µm long and the output loads 1.1 pF,
which gives 66° for OTA1 and 69° for OTA2 at ss_cold_bcs and 57 ns of settling at ss_hot.

**Degenerated sinks gave the integrator a slow tail.** An rsil resistor under each side's sinks
(650 Ω, 80 mV) raised the gain at the hot corners by about 2 dB, but integ1_settle at ss_hot read
87 ns with v1 short of its step by 7%. The resistor and the 6 µm sinks' gate capacitance form a
pole near 20 MHz, and the raised fold node pushed the cascode into triode at the settled output
of 0.41 V. The sinks are plain again, and the gain comes from the input pair and the current split.

**The OTA drew more than its nominal current.** With 32 tail units and 8 units a branch the OTA
drew 249 µA at tt against a nominal 240 µA, since the mirrored units carry 5.1 to 5.2 µA there
rather than 5 µA. The tail now has 28 units and the OTA draws 228 µA.

## Bench run time

**The power-down bench spent two thirds of its run factoring.** At ss_cold it ran for 724 s
(917 s in a CI run), of which ngspice's default sparse solver took 472 s to factor a matrix that
the two macro copies and the sequencer's cells fill in badly. With KLU the same run read the same
current (4.59 nA) in 333 s on a loaded machine and 219 s on a quieter one. A 5 ns step limit, tried
next, stopped the run in the supply ramp with a time step too small, so the step stays at 1 ns.

**The modulator bench stopped whenever two speed-ups were combined.** Short runs of 60 cycles at
ss_cold took 127 s at reltol 1e-3, a 1 ns step and trtol 7. Trapezoidal integration took 71 s but
stopped at tt with a time step too small near the release, and gear with reltol 2e-3, a 5 ns step
limit and xtrtol=12 stopped at tt at 4.5 µs. Each of those changes alone ran through. The bench
now runs gear at reltol 2e-3 with a 5 ns step limit, KLU and xtrtol=10, 66 s for the short run
and 346 s for the whole run at ss_cold with five other simulations on the machine (597 s with the
old settings under a similar load). Against reltol 1e-4 and trtol 1 at tt it reads the same mean
to one bit and power, wake-up and DOUT timing within 0.1%. The device evaluations of the PSP
models take nine tenths of the time, and the plan's 5 minutes is not reached under load.

**The transient rejection bench wrote one file for three runs.** `wrdata psrr_$name.txt` took
`name.txt` as the variable's name, so every run wrote a file called `psrr_` over the last one. The
file name is now built from a suffix variable, as the loop benches already do for vector names.

## First integrator layout

**The first draw of the resized OTA put 131 and 149 fF of wiring on the fold nodes.** Every
Metal2 bar sat at its default edge of the device, so most source and drain risers ran the whole
finger length on Metal3 beside the other net's strips, and in the input pair that coupled each
fold node to the tail. Each bar now takes the edge towards its own line where a device's two lines
lie on opposite sides, and the output lines moved under the NMOS cascodes for the same reason. The
extraction (`signoff run signoff/yarrin_int1.toml --only drc,lvs,pex`) now reads 98 and 100 fF.

**Thinner fold lines broke the Via3 spacing.** At 0.6 µm wide, a fold line reached from above at
one edge and from below at the other put two Via3 pads 0.02 µm apart where a pair drain and an NMOS
cascode source met at nearly the same x (M3.b and V3.b). The lines stay 0.8 µm wide.

**The fold nodes were loaded unevenly.** foldm had 34 fF to the tail against 25 fF on foldp,
because the upper pair row's foldm line ran 0.4 µm from the lower row's tail line. The lower row
now takes each pair of lines in the other order and sits 1 µm lower, which leaves 28 and 25 fF.

## Comparator window

**The comparator decides on an input that is being reset.** LAT rises when P1 falls, and P2 resets
the summing array one non-overlap later, 2.8 ns after LAT at ss_cold, while a 0.1 mV decision
there takes 3.7 ns. comp_window reads a margin from DONE to the rise of P2D of -0.567 ns at
ss_cold with 2 of 16 decisions wrong, and 1.3 to 2.5 ns at every other corner and crossing of
supply and temperature. Three attempts followed: the delayed phases below, a longer RC on the
late copy of P1D, and two loaded inverter stages after it.

**Delayed phases met the row but broke the modulator bench.** In commit fdd41ca both phases ran
4 to 11 ns behind CLK through an RC of rsil and cap_cmim, and LAT rose straight from the falling
CLK edge, so the decision ended in phi1 while v1 and v2 were still held. comp_window then read
7.5 ns at ss_cold. The whole-modulator bench, however, stopped with a time step too small 4 to
10 ns after a rising CLK edge, where the delayed phases cross their inverters' thresholds, at tt
and ss_cold in every setting tried: relative tolerance 1e-3 or 2e-3, steps up to 5, 2 or 1 ns,
gear or trapezoidal integration, with and without step pacing of the latch. Only steps held to
0.5 ns ran through, in 927 s at tt on the schematic leaves and 30 minutes once the leaves were
extracted, which CI cannot afford at four corners on two cores. Runs with 1 ns steps that did
finish flipped the latched decision as P2 fell in a few cycles (dout_hold 6.7 ns at tt). The
clock generator was returned to its earlier form, and the delayed phases need a sharper edge
after the RC before they can land.

**The simulator held a balanced latch at mid-rail.** In a quiet phi1 ngspice took 2 ns steps,
and Gear integration at that step damps the growth of the StrongARM's regeneration, so on 0.1 mV
its outputs sat near mid-rail until a later edge decided it. comp_window forces steps of about
50 ps for 8 ns after each falling CLK edge with a current into a dummy node, and agreed with a
run at 20 ps steps within 0.03 ns. A first version gated that current with LAT and DONE and
stopped with a time step too small, so the window follows the clock alone.

**A relative tolerance of 1e-3 could not resolve 0.1 mV.** At 1e-3, 4 of 16 decisions came out
wrong at tt, while 1e-4 gave no wrong decision with or without the pacing. comp_window keeps
1e-4.

**A long step onto a slow edge stopped the bench.** A 1.9 ns step that ended where an RC crossed
its inverter's threshold stopped comp_window with a time step too small. Its steps are held to
0.5 ns, and the references ramp with the supply, which also lets the operating point solve
without the transient fallback.

## Sampling switch row

**The switch bench read a net that only LVS names.** The switch bench measured the time constant
on the bottom plate of Cs1, a net inside the drawn cell. Its extraction keeps that name only
while the layout matches the schematic, so a drawn slip that breaks the match left the bench with
no vector to read instead of a slow time constant, and the planted schematic slip could no longer
reach the simulated netlist at all. The bench now reads the charge that the step drives through
the 1 kohm source, at the cell's port; the drawn slip (PMOS gates on the wrong phase line) reads
25 to 26 ns at tt, ss_hot and ss_cold against the 5 ns row (run of `signoff run signoff/yarrin.toml
--only =spec --items=switch_tau` on a patched copy). The schematic-only slip stays on the pending
list as a miss; LVS of the drawn integrator catches it.

**The bottom-plate reading left out the top-plate switch.** Read at the port, the time constant
of the sampling network came out 5.37 ns at ss_cold with a 0.54 V input, against 4.48 ns on the
bottom plate: the top-plate switch to VCMI (4/0.13) is in series with Cs1 while it samples, and
its 0.5 kohm at ss_cold had not been counted. It is now 18/0.13 in three fingers, in the schematic
and the layout, and the row reads 4.65 ns at ss_cold, 2.64 at ss_hot, 2.13 at tt and 1.83 at
ff_hot on the extraction (same run, unpatched).

**A longer RC gained too little.** Doubling the rsil of the late copy of P1D that holds phase 2
off (300 to 600 um) widened the window from LAT to P2D to 3.62 ns at ss_cold, against a slowest
decision of 3.66 ns; comp_window read 0.27 ns with 2 of 16 decisions still wrong (`signoff sim
signoff/yarrin.toml comp_window --corner ss_cold`). A longer RC would also slow the edge into the
next inverter, the kind of edge that stopped the modulator bench in the first attempt.

**Two loaded stages met the row, with the longer RC stopping the modulator bench.** Two more
inverters after that RC, each into a 2.7/2.7 um MOS capacitor, held phase 2 off about 2.4 ns
longer with ordinary edges. With the 600 um RC, comp_window read 2.71 ns at ss_cold with all 16
decisions right (same command): the wrong decisions had been made on a summing array already
being reset. The modulator bench at ss_cold, however, stopped with a time step too small 1.15 us
into the run, and with cap_cmim in place of the MOS capacitors it stopped at 53.9 us. With the RC
back at 300 um and the MOS capacitors, comp_window reads 1.64 ns at ss_cold with no wrong decision,
and the modulator bench ran through at ss_cold in 789 s (mean 0.25, decision-to-phi2d margin
2.54 ns against 0.32 ns before), each a run of the bench's own deck at that corner. Phase 2 is
about 2.4 ns shorter, which the settling row absorbs. The capacitors sit on nodes that rest low
(NMOS) or high (PMOS) in power-down, so none has a field across its gate there.

## Modulator bench resolution

**The bench's tolerance left small decisions undecided.** After phase 2 was held off, the
bitstream mean at ff_hot read 0.22 against 0.24 before (runs of the modulator bench at that
corner, extracted leaves), and 0.21 on the schematic leaves. Reading the integrators, the DAC
lines and DONE showed the cause in the bench rather than in the phase timing: in some cycles
DONE rose and fell again within a nanosecond and stayed low through phi2, so the DAC applied
nothing, the first integrator transferred no charge, and DOUT carried a bit that the loop had not
used. Every such cycle had a comparator input under 3.3 mV, and at the start after the release,
where both integrators sit at zero, no decision was made for four cycles. In a 150-cycle run at
ff_hot on the schematic leaves, relative tolerance 2e-3 left 5 cycles undecided, the smallest
input decided was 3.9 mV, and the run took 145 s; the same run at 1e-4 decided every cycle, down
to 0.59 mV, in 477 s. Both runs held the same phase timing, and the earlier clock generator on the
same leaves also had such cycles (2 after the start in 258). Steps of about 0.1 ns forced for 5 ns
after each falling CLK edge, as in comp_window, did not help, since it is the relative tolerance
and not the step that hides a few millivolts on nodes that swing 1.3 V. The bench counts
these cycles (`skipped_decisions`): 3 at tt and 4 at ff_hot in the mean's 200-cycle window, none
at the slow corners (CI run of commit 2eda232). A tolerance of 1e-4 through the whole run would
take the bench past CI's budget.

**Fix: a tight tolerance only where the latch decides.** ngspice takes a new relative tolerance
at a stop, so the bench's control script stops the run at each decision window, from 0.5 ns before
the fall of CLK (which ends phase 1 and fires LAT) until DONE rises, or 12 ns if it does not, runs
that window at 1e-4 and the rest of the cycle at 2e-3. On the comparator bench, 2e-4 was the
loosest tolerance that decided every ±0.1 mV input right (2e-3 decided none, 1e-3 and 5e-4 got 7
of 16 wrong). The windows start at the 20th cycle, before the integrators are released. With
them the modulator bench read no skipped decision at tt and ff_hot, a bitstream mean of 0.25 at
both (0.23 and 0.22 before), and a smallest DONE-to-phi2d margin of 3.59 ns at tt and 3.22 ns at
ff_hot (-0.63 ns at tt before): `signoff sim signoff/yarrin.toml modulator` at each corner on
commits 02fc8d0 (tt) and 994d023 (ff_hot), 760 s and 622 s with other simulations beside them.
A window of fixed length (12 ns at 1e-4) cost 61% more time on a 60-cycle run, and 7.5 ns 20%.
The whole bench at ss_cold, alone on the machine on commit b871df2, took 873 s with the windows
(267 windows, none opened with DONE high), against 500 s without them and with all three leaves
merged.

## CI run time

**The whole run took 35 minutes on eight cores.** The clean-clone run of `.ci/run` on commit
c5585d8 took 2097 s, against the 30 minutes that CI is given on eight cores. The simulations in
it added up to 16,444 s of run time, so the run was bound by throughput rather than by its longest
bench: the modulator bench (1148 to 1263 s a corner), the first integrator's settling bench
(eight runs of 393 to 490 s, four on the leaves and four on the flat parent), the offset bench
(ten samples of 379 to 413 s) and the power-down bench (398 to 463 s a corner) took 13,960 s of
it, each run 1.6 times slower than alone on the machine. The offset bench now times 8 cycles
of the pattern after 2 that settle, instead of 16, which saves about 30% of its run. A shorter
reset before the settling bench's timed cycle (16 cycles instead of 24) moved its figure from
61.7 to 66.9 ns at ss_hot, and steps forced only through the timed cycle moved it to 60.4 ns
with no gain in time, so that bench stays as it was; a step limit of 2 ns stopped the power-down
bench in the supply ramp. The extraction gives every finger of a drawn device its own instance
(the sampling gates' eight fingers are eight PSP devices, the input pair's forty are forty), which
doubled the modulator bench's time when the leaves were first extracted; merging parallel fingers
in the extracted netlists is the next step for the run time. The run of commit 2eda232, with
the shorter offset bench, took 2168 s: its simulations added up to about 17,700 s, as the
machine ran each of them slower than in the run before.

**Merged fingers.** Magic writes each finger as its own PSP instance: the drawn OTA became 200
transistors where its schematic has 13, and the flat integrator 277 where it has 52. The benches
now simulate the OTA and the flat integrator from `yarrin/reduce.py`'s netlists: Magic's, through
the kit's match, with the parallel fingers of one size as one instance of the kit's transistor with
m fingers. One device of ng fingers would not do: in the kit's PSP model it has 37% less gate-drain
capacitance than as many one-finger devices, while m gives the same currents and capacitances
(tests/test_reduce.py). The loop bench read the same gain and margins to the last digit (61.141 dB,
78.063 deg at tt). Alone on the machine, the modulator bench at ss_cold took 500 s against 789 s,
and the leaves' settling bench 170 s, in runs with all three leaves reduced (the switch array's 53
transistors to 15) before the switch and CMFB leaves went back to Magic's netlist; the power-down
bench took 307 s at ss_cold with other runs beside it, on commit 02fc8d0. Merging the schematic's
own MIM units, whose plate resistors each add a node, gained nothing on a 60-cycle run (79.5 s
against 77.0 s), nor did a looser abstol (1e-10) or vntol (1e-4), each within the noise of runs
side by side; chgtol 1e-13 stopped the run at 2.6 µs. The device evaluations take 85% of the run
(65 of 76 s in that 60-cycle run), so the 5 minutes would need fewer transistors or fewer cycles.
The switch and CMFB leaves keep Magic's netlist, which the sign-off extracts in each run, so that a
slip drawn in the switch array reaches the switch row: the kit's match in `signoff extract` refuses
a layout that differs from its schematic, and a reduced netlist of such a layout cannot be made.
The clean-clone run of commit dbdb49c, with the merged OTA and integrator and the decision windows,
took 1571 s on eight cores; its simulations added up to about 12,300 s, and the modulator bench
took 1026 to 1201 s a corner in it. The run of commit dbf6c06, with the machine to
itself, took 1192 s, its simulations 9,407 s, and the modulator bench 840 to 957 s a corner.

## Rejection cross-check

**The AC rejection bench and the switched integrator disagree by 4.4 dB.** With a 50 mV tone on
both supplies, the transient of the switched first integrator under a fixed alternating DAC
pattern read the tone 74.7 dB down at 100 kHz and 69.0 dB at 1 MHz, and ota1_psrr 70.3 and
64.6 dB (`make psrr-tran` on commit 02fc8d0, tt). Three further runs looked for the cause. With
the tone on one supply at a time, the analog supply gave 73.0 and 66.9 dB, within 3 dB of the
AC bench, and the clock, DAC and line drivers' supply gave a tone of its own (79.4 and 80.3 dB)
that partly cancels it, and most of the image about half the clock rate (71.4 dB). The AC bench
with its switch drives held quiet read the same as with them following the supply (70.2 and
64.4 dB), so it sees the analog path alone. With the 59 kohm loop equivalents open above DC, an
open integrator like the transient's, it read 66.3 and 64.4 dB, further from the transient, so
those resistors are not the cause. These AC runs were the bench's own deck from that run, edited
and run by ngspice outside CI. The bench is not mended; the row's figure stays the lower of the
two, and the disagreement is on the pending list.


## Behavioural model and its benches

**The OTA's noise rose as 1/f² below 1 kHz.** The first .noise of OTA1 in its frozen phase-2
network read 190 µV/√Hz at the output at 1 Hz and gave 230 µV rms per sample. Most of it was
the shot noise of the input pair's gate current (the PSP sources igs and igd), which integrates
on the summing node's capacitors without bound once the switches are frozen, and behind it the
noise of the off switches that L4 of the design review warned of. The model bench now sums the
OTA's own devices only, less their gate-current sources, and books the gate current apart as the
charge that it adds in one period (0.35 µV rms at tt, against 102 µV of kT/C). The white part of
the sampled noise is integrated from 1 kHz up, as a power law between the sweep's points, after
the fitted flicker part is taken out: 56 µV rms at tt, where a trapezoid over the whole sweep had
given 89 µV (both before the feedback factor below was corrected; the CI run of commit 49e4919
reads 39 µV).

**Voltage injection alone put the loop crossover too high.** With a voltage source at each OTA
input the phase-2 loop gain crossed 0 dB at 58 MHz at tt, against 42.7 MHz from the loop bench's
voltage and current injection, so the model's settling time constant was 27% short. The model
decks now use both injections for the crossover. The feedback factor first came from the voltage
injection alone at 100 Hz, which leaves out the input pair's gate capacitance (0.775 at tt); it is
now the loop gain over the OTA's gain at 1 MHz, where that ratio is flat (0.540).

**The slew rate read the capacitive kick.** The steepest slope of the output after a full DAC
reversal was 330 V/µs at tt, since the step first couples through Cs1 and Cf1 and throws the
output 0.26 V against the step before the OTA moves. The figure is now the steepest slope after
that turning point, 30.5 V/µs at tt, where the input pair is still overdriven.

**The comparator staircase took 279 s at tt.** With the integrators' switch arrays on the phase
lines and a 44-cycle staircase the comparator deck was most of the model bench. Wire-sized
capacitors now stand for the switch gates on the phase lines, which set the edges and not the
threshold, and the staircase runs 16 cycles of 10 µV, widened four times over (up to three
staircases) if the threshold lies outside it. That run takes about 50 s at tt.

**The model's bias skipped its start-up on every wake-up after the first.** The sequencer bench
found that the block that stamped the bias enable's rise and the block that compared against it
ran in the same time step in the wrong order, so `bias_ok` rose with the enable. One block now
does both.

**The transistor DC run stopped at tt with a time step too small.** On Magic's netlists of the
switch and CMFB leaves, the model_dc transistor run stopped at 43.9 µs (node vcm), where the
modulator bench with the same settings had run through. With the merged leaves it ran to the end
(mean_error 0.00012 at tt, run by hand).

**The model decks stopped at ss_hot with a time step too small.** The slew transient of the
phase-2 decks stopped at once (0.2 and 0.5 ps in) at ss_hot, with the second and then the first
integrator. Their DC paths run through 1 TH, which over the first time steps of a transient gives
the matrix a term of about 1e24. The decks short the inductors before the transient, which leaves
1 Gohm across each Cf, 6 ms of time constant against a 250 ns run.

## Run time with the model

**The whole run took 30.1 minutes on eight cores.** With the model and model_dc benches at every
corner, the CF2 fault rerunning the model bench at every corner, and the leaves of the first
integrator on Magic's netlists, the first clean-clone run (commit 8c2f746) stopped three benches
with a time step too small and would have run over 30 minutes. All three drawn leaves now come
merged (`yarrin/reduce.py`), which took the power-down bench from about 430 s to 320 s a corner in
CI and the modulator bench at ss_cold from 873 s to 770 s beside one or two other runs. The merged
switch array then stopped the modulator bench at ff_hot (10.3 µs, node vcm, at the sequencer's
bridge) and the power-down bench at ss_cold (42 ns into the supply ramp). The sequencer's input
bridge now switches 300 ps after its input rather than 200 ps, and the power-down bench ramps its
supplies over 100 ns rather than 50 ns, with the same current at ss_cold (7.79 nA). Runs of three
variants each at the failing corner ran through: a 4 ns step limit (610 s), the 300 ps bridge (615 s)
and a relative tolerance of 1.5e-3 (660 s) for the modulator bench; the 100 ns ramp (256 s) and a
relative tolerance of 5e-4 (294 s) for the power-down bench. The run of commit 323a75d with these
changes met every row and took 1804 s, of which the row simulations took 10,670 s together and the
faults 258 s, the model bench running its four corners two at a time under the CF2 fault.

**A started bias in the offset bench moved its figure.** Starting the offset bench with the supply,
the bias enable and the integrators' reset already up, and releasing after 2.5 periods instead of
12.5, would have taken 45% off its ten runs. On three mismatch samples it read a first-bit leak
term of -8.3 to -8.9 mV, against -0.04 to -0.07 mV after the bias start, since the common-mode
feedback's capacitors start from the operating point and not from their clocked state. The bench
keeps its bias start.

**The comparator staircase without the pad drivers gained little.** Without yarrin_buf the
staircase of 16 cycles took 48 to 59 s at tt and 63 s at ss_cold with the same thresholds (run by
hand from the CI run of commit 323a75d), against 60 s at tt in that CI run. It now also runs one cycle fewer, since its last cycle read nothing.

**The model's DC agreement over 200 cycles took 742 s at ss_cold.** The transistor half of
model_dc ran 241 cycles, from the power-down to the 208th edge after the release, and took 742 s at
ss_cold in the CI run of commit 323a75d. The two means are compared after each is corrected by its
own first-integrator change, which takes out the window's length, so the window is now 100 cycles
from the fourth edge after the release, 134 cycles in all.

**Run times read from the run folders counted the sequencer's build.** The run times of this
section and of the README were first read from the oldest and newest file of each run's folder.
The modulator bench's folder holds a link to the sequencer's Icarus image, which the build writes
about 80 s before the bench starts, so those figures came out about 80 s high (1018 s at ss_cold
in the CI run of commit 49e4919, where the bench ran 935 s). The figures now leave links out. The
modulator bench's times of the runs before commit 8c2f746 in this file were read the same way and
are high by as much.

## Supply rejection at the loop's swing

**The rejection bench read the first OTA only near balance.** ota1_psrr held the differential
output at 0 and ±135 mV, while the selection scaled v1 to a peak of 0.397 V against a constant
range of ±0.5 V. Read at every quarter of that peak, the bench refused the states from 0.298 V up
at ss_hot (the low side's NMOS cascode 15 mV out of saturation there, 58 mV at 0.397 V), and at
ff_hot the rejection fell to 44 dB at 0.4 V. Two causes showed up, and both are mended.

**Longer PMOS cascodes and sources gained nothing.** On the bench's deck at ss_hot with the
extracted leaves, the rejection with the output 0.2 V apart read 51.1 dB, at its low-frequency
end. PMOS cascodes of 12/1 µm fingers (and their replica) read 50.8 dB and top sources of 12/2 µm
fingers 50.4 dB, so the PMOS side's output conductance was not the path.

**The bias current followed the supply.** The same deck showed the output common mode moving
0.64 V per volt of VDD from 40 Hz to 100 kHz, where the frozen CMFB holds CMC only through its
capacitors, and 3.3 V per volt near 2 Hz, where the bench's common-mode servo peaks. Off balance
the two halves turn that into a differential output. The cause was the constant-gm core, whose
current moved 61%/V at ss_hot: its NMOS mirror runs in weak inversion with XM3's drain on VBP, and
drain-induced barrier lowering moved XM3's current with it. With the bias's outputs held by ideal
sources the rejection at 0.2 V read 62.9 dB, and with an ideal NMOS mirror 65.8 dB. Longer mirror
devices took the sensitivity to 44%/V (4/4 µm, 53.5 dB) and 26%/V (1/8 µm), and a self-cascode to
26%/V. A cascoded mirror biased from stacked diodes in XM2's branch, with XM2 at 2 µm, leaves
8%/V at tt and ss_hot and 16%/V at ss_cold, and reads 63.2 dB at 0.2 V and 59.8 dB at 0.25 V.
These were ngspice runs of the bench's deck with edited netlists, outside signoff. The cascoded
core runs 14% below its earlier current at tt and 9% at ss_hot, which took the first integrator's
settling at ss_hot from 61.1 to 65.7 ns on the leaves and the supply power at tt from 0.618 to
0.535 mW (CI runs of commits 49e4919 and e61758e, the latter with the scaled states too).

**The output range at ss_hot is ±0.285 V.** With the new bias, the NMOS cascode still leaves
saturation just below 0.3 V at ss_hot, and more range would need new output devices. The states
are scaled to 80% of the range that the bench now prints at each corner (make range), which takes
CF1 from 31 to 53 units and fills an 11 by 11 array. ota1_psrr then reads up to 0.230 V. At the
hot 1.08 V crossings with best-case passives the range is only 0.190 V (ss_hot_bcs) and 0.220 V
(ff_lv_hot) (make crossings on commit 17c9993), below that peak, and the case is listed.

**The planted CF2 slip stopped reaching the SNDR row.** With v2 scaled to 0.21 V, CF2 with half of
its units no longer clipped, and the model read 78.4 dB at ff_hot and 79.5 dB at tt (signoff sim of
the model bench on a patched copy). The slip now keeps 7 of the 29 units, which reads 56.3 to
59.8 dB at the four corners.

**The model's DC run restarted itself at ff_hot.** In the first clean-clone run after the change
the transistor half of model_dc at ff_hot left its decision-window loop after the third window:
ngspice let the transient run to its end, and the next resume started a new run without the
sequencer's Icarus image, which was still running when the whole run was ended at 34 minutes. The same
deck opening its windows from the 20th cycle, as the modulator bench does, ran through at all four
corners (signoff sim of model_dc, 114 windows each), as did windows opened 1 ns before the fall of
CLK. The deck now opens them from the 20th cycle, and it stops with an error whenever the transient
has run past the window that it waits for, which a copy of the failing deck did after 2 windows.
