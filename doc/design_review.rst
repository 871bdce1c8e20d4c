Design review
=============

The plan was read by reviewers who had no part in it and got only the specification, the plan and
the locked limits. Each line below is a fault they showed with a concrete case, the fix that is now in
the design, and the test or run that covers it. Where the part that covers a line is not built yet,
the line names that part and the item stays on ``signoff/pending``. Two cases came from a second
reading of the plan (S1 and S2); they were checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10/0.13 um transmission gate at 1.08 V and -40 C reads 4.6 kohm at mid-rail, so switches
       sized for a fixed resistance load the summing node with about 2 pF.
     - Serious
     - OTA inputs and top plates at VCMI = 0.3 V with a PMOS-input OTA. Top-plate, virtual-ground
       and reset switches are NMOS. Only bottom-plate gates pass mid-rail and are sized by time
       constant.
     - ``switch`` bench, row ``switch_tau`` (at most 5 ns from 0.24 to 0.84 V, every corner);
       ``integ1_settle``.
   * - R2
     - With the switch capacitance and the hot rsil counted, 250 uS gives 104 ns to 0.1%.
     - Serious
     - gm of at least 400 uS at ss_hot, about 570 uS at tt, within 250 uA.
     - ``integ1_settle.settle_ns`` and the unity gain in ``ota1_loop``.
   * - R3
     - Quantisation of the real loop is 85 dB, not 98 dB, and OTA flicker noise is not cancelled,
       so the 80 dB stretch could not close.
     - Serious
     - Noise budget rebuilt from the simulated loop, sampled thermal and flicker OTA noise, and kT/C
       with the top-plate parasitic.
     - Row ``sndr`` at every corner: the model with its kT/C and OTA noise estimated from .noise
       at the corner (``model.sndr_db``).
   * - R4
     - Summing capacitors that sample like Cs1 add a cycle of delay (mean 0.17 for +0.15 V); the
       DAC could switch before the comparator has decided.
     - Serious
     - Summing capacitors float on the comparator side in phi1 and reset in phi2; the comparator
       fires on the fall of phi1; the DAC switches on phi2d and decision-done.
     - ``tests/test_coefficients.py`` rejects an added delay; ``modulator.bit_margin_ns`` prints the
       margin between the decision and phi2d.
   * - R5
     - OTA2 has 77 degrees in phi2 but about 51 degrees in phi1, where beta is 0.89.
     - Serious
     - Loop benches measure differential and common-mode loops in phi1, phi2 and reset, each with
       its own loads, and report the worst.
     - ``ota1_loop`` and ``ota2_loop`` print every phase.
   * - R6
     - With the switches frozen, the CMFB node and summing nodes float, so AC figures would come
       from a railed OTA.
     - Serious
     - Bench-only DC paths below 1 Hz set the operating point, which each AC bench prints and
       checks before it reports.
     - ``ota1_loop``, ``ota2_loop``, ``ota1_psrr``.
   * - R7
     - RTL in d_cosim draws no leakage, and a CLK stopped high from a 1.2 V driver under-drives
       PMOS at 1.32 V.
     - Serious
     - Drivers swing to the corner's VDD; the powerdown bench runs the sequencer's gate netlist on
       the kit's cells, entering power-down with CLK running and then stopping it low in one copy
       and high in another.
     - ``powerdown.idd_ua`` at every corner.
   * - R8
     - A 0.5 ns EN pulse can clear some counter flops and not others, so VALID returns within two
       cycles.
     - Serious
     - Raw EN low gates the bias enable and VALID off at once; the count and VALID clear
       synchronously from the synchronised EN.
     - The sequencer bench (``tests/rtl/tb_sequencer.sv``, row ``sequencer_failures``): 48 EN
       pulses of 0.1 to 100 ns at seeded phases, low while converting and high in power-down.
   * - R9
     - Flops start at random when VDD ramps with EN high; VALID can rise before any reset.
     - Serious
     - EN must be low while VDD ramps (port table); EN low clears the synchroniser.
     - Start from unknown flops in ``tests/rtl/tb_sequencer.sv``; the Icarus reset test
       ``tests/rtl/tb_sequencer_reset.sv`` (row ``sequencer_unknown``). A power-on clear inside the
       macro is not planned.
   * - R10
     - A 200-cycle mean carries a window term of up to 0.0125, so a perfect model misses 0.02 in
       2.6% of cases.
     - Serious
     - Each mean is corrected by its own first-integrator state change over the window.
     - Row ``model_agreement`` (``model_dc.mean_error``), which prints both raw and both corrected
       means.
   * - R11
     - Twelve to sixteen long transients with ngspice's default threads took 30 to 40 minutes.
     - Serious
     - One thread a run, eight long runs in CI, faults on short benches.
     - The CI log gives the run time of each bench; the modulator bench's time at ss_cold is in the
       README.
   * - R12
     - Sets 1 and 6 tie in sensitivity.
     - Minor
     - The tie goes to the set whose first integrator carries the unshaped error (set 1).
     - Selection test in both candidate orders.
   * - R13
     - A 16-cycle reset hold is shorter than the 5 us start-up row.
     - Minor
     - 26 cycles of reset hold; VALID at 84 cycles (16.4 us).
     - ``tests/rtl/tb_sequencer.sv`` counts the edges; ``modulator.release_us`` and the bias
       current at the release.
   * - R14
     - Hot with best-case rsil at 1.08 V leaves about 0.39 V of swing.
     - Minor
     - gm/ID tables at ff, 1.08 V, 105 C with best-case passives, and the OTA sized there.
     - ``yarrin.gmid`` corner ``ff_lv_hot``; the crossing run of the OTA bench.
   * - R15
     - v2 reaches 11 full scales at 0.9 of full scale DC; no overload recovery was planned.
     - Minor
     - The selection reports the largest DC input that keeps every swing in range.
     - ``doc/coefficients.md``; the model's 1.2 FS overload and recovery, and its largest stable
       input against the selection's, from ``make datasheet`` (datasheet, Overload).
   * - R16
     - The power sum was misstated and switch lines were undercounted.
     - Minor
     - Restated from the chosen sizes.
     - ``modulator.power_mw`` at tt.
   * - S1
     - EN drops and CLK stops before two more edges. The synchroniser still holds 1, so when EN
       returns with CLK the bias enable and VALID rise at once over a dead bias and unreset
       integrators. A 100 ns EN pulse between edges does the same.
     - Serious
     - Raw EN low clears the synchroniser asynchronously; it is released through CLK. The bias
       enable and VALID are gated by its output, and the count clears while it is low.
     - The sequencer bench (``tests/rtl/tb_sequencer.sv``): CLK stopped low and high with EN low,
       and short EN pulses; the planted fault ``sequencer_sync_no_async_clear`` is caught there.
   * - S2
     - The plan did not say which CLK level phi1 follows. With phi1 high while CLK is low, DOUT
       changes a few ns after the rising CLK edge, so a host sampling on that edge has no hold
       margin at the fast corner.
     - Serious
     - phi1 is high while CLK is high, DOUT changes after CLK falls, and the host samples DOUT on
       rising CLK.
     - Rows ``dout_hold`` and ``dout_setup`` (at least 50 ns each) on the modulator bench. In
       ``signoff sim`` runs at all four corners DOUT changed 91 to 101 ns after the rising edge
       and at least 91 ns before the next one.

Review of the later work and of the first landing
-------------------------------------------------

The plan's layout, model, sequencer-bench, mismatch and run-time parts were read again after the
first landing (L1 to L5), and the landed design was read as netlists and waveforms (F1 to F3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The StrongARM fired at the fall of phi1 and phi2 reset the summing array one non-overlap
       later. At ss_cold a 0.5 mV decision took 3.3 ns against a 2.7 ns window, and the smallest
       decision-to-phi2d margin in the modulator run was 0.32 ns.
     - Serious
     - Phase 2 is held off until the latch has decided: after the RC on the late copy of P1D,
       two more inverters, each into a MOS capacitor, delay the set of phase 2 by about 2.4 ns
       at ss_cold with ordinary edges. Delayed phases through an RC (commit fdd41ca) had met the
       row but stopped the modulator bench with a time step too small, and a longer RC gained
       too little; both attempts are in ``doc/failures.md``.
     - Project row ``comp_window`` (DONE to P2D at +-0.1 mV, at least 0.5 ns) at every corner
       and at 1.08 and 1.32 V, -40 and 105 C on each; the crossing run (``doc/crossings.md``).
   * - L2
     - A flat extraction of the first integrator joins the nets where the loop and rejection
       benches open the loop.
     - Serious
     - The OTA, the CMFB and the switched-capacitor array are drawn as leaf cells of the drawn
       yarrin_int1. The leaves carry layout keys in ``signoff/yarrin.toml``; the parent's flat
       extraction carries the settling row in ``signoff/yarrin_int1.toml``. The loop benches read
       the operating point from node voltages against the bias replicas, because an extracted
       OTA's devices are renumbered.
     - The CI logs: ota1_loop, ota2_loop, ota1_psrr and integ1_settle on the extracted leaves,
       integ1_settle on the flat parent.
   * - L3
     - A short EN pulse or EN low with CLK stopped.
     - Serious
     - Built in the sequencer already (S1).
     - The sequencer bench's cases (row ``sequencer_failures``).
   * - L4
     - With the switches frozen, an off switch at ff_hot is a few megohms from the virtual ground,
       and its noise would be booked as OTA flicker noise.
     - Serious
     - The loop figures are read where the off switches do not matter. The model bench reads the
       OTA noise from the OTA's own devices, less the shot noise of their gate current, which a
       frozen virtual ground integrates without bound and which is booked apart as one period's
       charge, and kT/C from the sampling network in phase 1.
     - ``model.ota1_noise_estimate_*`` and ``model.ktc_noise_estimate_*`` at every corner;
       ``doc/failures.md``, Behavioural model and its benches.
   * - L5
     - Reference droop, the offset bench's first-bit leak term, and the model's range and
       hysteresis.
     - Minor
     - The offset bench averages both DAC-pattern polarities. The droop, range and hysteresis go
       in the model.
     - Row ``input_offset`` (``offset.leak_mv`` prints the polarity term); the model's reference
       droop, clipping range (``model.ota_range_v``) and comparator hysteresis
       (``model.comp_hysteresis_mv``).
   * - F1
     - ``ota1_psrr`` reads an AC equivalent with 59 kohm across each Cf1, and no run showed that
       the switched integrator rejects the supply as the equivalent does.
     - Serious
     - A transient of the switched integrator with a fixed alternating DAC pattern was run with
       and without a 50 mV supply tone (commit 02fc8d0, tt). It read the tone 74.7 dB down at
       100 kHz and 69.0 dB at 1 MHz, and its image about half the clock rate 71.3 and 67.2 dB
       down. The AC bench, which reads the rejection at three differential output states (0 and
       +-135 mV, one DAC step of v1) and takes the worst, read 70.3 and 64.6 dB: 4.4 dB below the
       transient at both frequencies, against the 3 dB asked. With the tone on the analog supply
       alone, the path that the AC bench models, the transient read 73.0 and 66.9 dB, within 3 dB
       of the AC bench; the clock and DAC drivers' supply partly cancels that tone and carries
       most of the image, which a frozen AC bench cannot show. The AC bench read the same with
       its switch drives held quiet, and lower with its loop equivalents open above DC. Not
       mended, and pending.
     - ``make psrr-tran`` (README, Supply rejection); ``ota1_psrr`` at its three states; pending
       row ``psrr_cross_check``.
   * - F2
     - The modulator and powerdown benches took 927 s and 917 s at ss_cold.
     - Serious
     - KLU for both (the powerdown bench spent two thirds of its run factoring); gear at reltol
       2e-3 with a 5 ns step limit and xtrtol=10 for the modulator, checked against reltol 1e-4
       at tt. The drawn OTA and the drawn integrator are simulated with their parallel fingers
       merged into one instance of m fingers (``yarrin/reduce.py``), 200 transistors to 13 in
       the OTA. The looser tolerance had left comparator inputs under about 3 mV undecided; the
       bench now runs each decision window, from the fall of CLK to DONE, at 1e-4.
     - Bench times in the README; each attempt in ``doc/failures.md``; rows
       ``skipped_decisions`` and, for the 5 minutes still not reached, the pending row
       ``bench_run_time``.
   * - F3
     - 55.34 dB of gain at ss_hot and 72.2 ns of settling left no room for extraction.
     - Serious
     - Larger input pair at higher gm/ID, a 70/40 uA current split, 1.5 um NMOS cascodes and
       1.1 pF loads. The crossings at 1.08 V and 105 C, which missed the gain row with the old
       sizes, are held too. There, with the outputs 135 mV apart, an output cascode then left
       saturation; the cascode replicas now keep every output device at least 22 mV in
       saturation at those crossings, for 1.2 dB of gain (57.3 dB at ss_hot).
     - ``ota1_loop`` and ``integ1_settle`` at every corner on the extraction, and the crossing
       run.
   * - F4
     - Rejection read at 0 and 135 mV only; v1's 0.397 V peak left the first OTA unsaturated at
       ss_hot.
     - Serious
     - Cascoded bias mirror; states scaled to 80% of the simulated range.
     - ``ota1_psrr`` to the peak; ``make range``.

Review of the model, its benches, the sequencer bench and the flow
------------------------------------------------------------------

The behavioural model, the model benches, the SNDR script, the sequencer bench and the flow script
were read against the circuit netlists, apart from their making, with small Icarus and Python runs.
The model's equations were checked against the charge transfer of both integrators, and the faults
below were found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At -100 dBFS the largest bin in band is flicker noise at 234 Hz, so the SNDR script took it
       for the tone and refused it as out of band, and the datasheet's level sweep stopped.
     - Serious
     - The model's runs name their tone's bin.
     - ``tests/test_model_bench.py`` (a -100 dBFS tone over flicker noise).
   * - M2
     - The feedback factor read from the voltage injection alone, Cf/(Cf + Cs + Cp), leaves out the
       input pair's gate capacitance: 0.775 at tt, where the loop gain over the OTA's gain reads
       0.540. The OTA noise referred to the input came out 30% high in amplitude.
     - Minor
     - The feedback factor is the loop gain over the OTA's gain at 1 MHz, where the ratio is flat.
     - ``model.ota1_beta`` and ``model.ota2_beta`` at every corner.
   * - M3
     - The planted CF2 slip reaches the SNDR row only through v2's clipping: in model runs by hand
       with the tt parameters of a hand run, the loop without clipping read 79.3 dB, and with it
       75.9 dB on one noise seed, 0.1 dB under the row.
     - Minor
     - The patch says so. The fault's catch is read from the CI log at every corner.
     - ``[[fault]]`` ``cf2_units_dropped`` (``spec:sndr``).
   * - M4
     - The transistor half of model_dc is over the plan's 5 minutes at ss_cold, and the pending
       list did not say so.
     - Minor
     - Listed with the other long benches.
     - Pending row ``bench_run_time``; README, Run time.
   * - M5
     - The flow's own report counts of slew, capacitance and fan-out violations are not read by
       the flow script; a violation there would pass unseen.
     - Minor
     - Not mended: the rows ask for routing violations and slack, which the script reads.
     - Nothing; the counts were 0 in the CI run of commit 49e4919.
   * - M6
     - The model's phase-2 decks checked only the output common mode before they reported, where
       the plan asks every AC and .noise bench to check each device's saturation too.
     - Minor
     - The decks hold the operating point to the loop bench's checks (CMC - VBN within 20 mV, every
       OTA device saturated against its bias replica) and stop otherwise.
     - The model bench at every corner; the smallest margin read 26 mV, at ss_hot (signoff sim on
       commit 22d171b).
   * - M7
     - model_dc read DOUT at each edge without asking whether the decision held through phase 2,
       so a skipped decision would have shown as a loop error.
     - Minor
     - The transistor half reads DONE before each edge of its window and stops on any skip.
     - ``tests/test_model_bench.py`` (a record with one skip).

Two parts of the plan were changed after its review, for the run time. model_dc compares its
means over 100 cycles from the fourth rising edge after the integrators' release, not over the 200
cycles after VALID: each mean is corrected by its own first-integrator change, which takes the
window's length out of the figure, and over 200 cycles its transistor half took 742 s at ss_cold.
All three drawn leaves are simulated from netlists that ``make layout`` extracts through the kit's
match and merges, so a slip drawn in a leaf that no longer matches its schematic is refused there
(the planted ``sampling_gate_phase_drawn``) rather than read by the switch row.
