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
