# Yarrin datasheet

Yarrin is a second-order, single-bit, switched-capacitor delta-sigma modulator for IHP SG13G2. It
digitises the differential output of a resistive bridge with ±0.6 V full scale into a bitstream at
5.12 MHz. With an oversampling ratio of 128 the signal band is 20 kHz, where the model gives an SNDR
of 81.2 dB for a -6 dBFS tone at its worst corner. The macro runs from one 1.2 V supply over -40 to
105 °C, takes its ±0.3 V reference and its mid-supply VCM from outside, and has an enable pin: EN low
powers it down to 1.3 µA at worst (1.32 V, 105 °C), and after EN rises VALID tells the host when the
bitstream can be decimated. A sinc3 decimator behind the bitstream is not part of the macro.

Every figure below comes from the clean-clone CI run of commit e61758e (2026-12-24), which runs
`signoff run` on `signoff/yarrin.toml` and `signoff/yarrin_int1.toml`, unless it names another run.
The plots, the peak SNDR, the dynamic range and the overload figures come from `make datasheet`
(`yarrin/datasheet.py`), run by hand on that run's folders.

## Key figures

| Parameter | Value | Condition | Source |
|---|---|---|---|
| SNDR, -6 dBFS at 3.67 kHz, 20 kHz band | 81.2 dB | worst corner (ss_hot) | model |
| Peak SNDR | 81.9 dB | -3 dBFS, ss_hot | model |
| Dynamic range | 87 dB | ss_hot, extrapolated from -100 to -40 dBFS | model |
| Supply power while converting | 0.535 mW | tt | transistors |
| Enable to VALID | 16.35 µs | every corner | transistors |
| Power-down current, CLK stopped | 1.32 µA | ff_hot (1.32 V, 105 °C) | transistors |
| Input-referred offset, untrimmed | +0.39 mV mean, 0.45 mV sigma | 10 mismatch samples, tt | transistors |
| Bitstream mean for +0.15 V DC | 0.24 to 0.26 | every corner | transistors |
| Supply rejection to the differential output, DC to 1 MHz | 61.3 dB | ss_hot, v1 up to its peak | transistors |

"Transistors" means the whole macro in ngspice with the three drawn leaves of the first integrator
as their extractions and the other blocks as schematics with estimated wire loads. "Model" means the
real-number model of `model/yarrin_model.sv` with its parameters simulated at the same corner by the
model bench. Its kT/C and OTA noise are estimates from .noise with the switches frozen in one phase,
since ngspice has no periodic noise analysis and its devices are silent in a transient.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V analog and logic supply |
| INP, INN | input | differential input about VCM, ±0.6 V full scale |
| REFP, REFN | input | reference, VCM ± 0.3 V |
| VCM | input | VDD/2, for the output common mode and the bottom plates |
| CLK | input | 5.12 MHz, 50% duty cycle, VSS to VDD |
| EN | input | enable, asynchronous; low for power-down, and low while VDD ramps |
| DOUT | output | bitstream, 1 for positive full scale |
| VALID | output | high once the bitstream is valid after EN rises |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | °C |
| CLK frequency (duty cycle 50%) | | 5.12 | | MHz |
| CLK and EN edges, from a driver on VDD | | 0.5 | | ns |
| Reference REFP - REFN | | 0.6 | | V |
| Reference and VCM source, as simulated | | 100 Ω with 10 nF | | |
| Input source resistance, each side (the bridge) | | 1 | | kΩ |
| Input common mode | | VCM | | |
| DOUT and VALID load | | | 50 | fF |

The benches drive every input through these impedances. The references and VCM are the host's;
their decoupling carries the charge that the sampling capacitors draw each cycle, and the model
carries the droop that it leaves.

## Operation

The loop is set 1 of the published fifteen-path second-order structure: the first integrator
integrates u - y, the second v1 - u - y, and a StrongARM comparator decides on v1 + v2 through a
passive summer of 15 and 19 units. Both integrators are stray-insensitive and delaying. Phase 1 is
high while CLK is high: the first integrator samples the input on Cs1 (1.5 pF a side) and the
summer takes v1 and v2. The comparator fires when CLK falls, and DOUT changes shortly after. In
phase 2 the DAC switches the sampling capacitors to REFP or REFN once the comparator has decided,
and both integrators transfer their charge. The host samples DOUT on the rising CLK edge; DOUT
holds at least 99 ns after it and is stable at least 92 ns before the next one.

After EN rises, the sequencer synchronises it to CLK in two cycles, turns the bias and the clocks
on, holds both integrators in reset for 26 cycles and raises VALID 56 cycles after the release:

| Step | Rising CLK edges after EN | Time after EN on transistors |
|---|---|---|
| bias enable | 2 | |
| integrators released | 28 | 5.41 µs |
| VALID | 84 | 16.35 µs |

EN low turns the bias enable and VALID off at once, even with CLK stopped, and any EN low pulse
forces the whole wake-up again. The sequencer's own bench checks these cases with pulses of 0.1 to
100 ns at random phases, and its routed netlist meets timing at the flow's slow and fast corners.

![Wake-up](wake_up.png)

*The wake-up at tt on transistors (the modulator bench): EN, the integrators' reset, VALID, and the
supply current averaged over each clock period.*

## Electrical characteristics

Each row is the specification's limit, or a row of the project's that guards a design decision,
with its worst figure over the corners that it runs at. Corners are tt (1.2 V, 27 °C), ss_cold
(1.08 V, -40 °C, worst-case passives), ss_hot (1.08 V, 105 °C, worst-case passives) and ff_hot
(1.32 V, 105 °C, best-case passives). The source says what was simulated: *transistors* as above;
*extracted integrator* for the flat extraction of the drawn first integrator; *schematic* for a
bench that holds no drawn cell; *model*; *RTL* for the sequencer in Icarus; *routed* for the
sequencer's netlist after the kit's OpenROAD flow.

| Row | Description | Limit | Worst | At | Source |
|---|---|---|---|---|---|
| `dc_mean` | bitstream mean, +0.15 V DC, 200 cycles after 56 | 0.22 to 0.28 | 0.24 to 0.26 | every corner | transistors |
| `dc_mean_typical` | the same at tt alone | 0.22 to 0.28 | 0.25 | tt | transistors |
| `wake_time` | EN to VALID | ≤ 20 µs | 16.35 µs | every corner | transistors |
| `supply_power` | supply power while converting, reference excluded | ≤ 1.3 mW | 0.535 mW | tt | transistors |
| `pd_current` | supply current, EN low and CLK stopped low or high | ≤ 2 µA | 1.32 µA | ff_hot | transistors |
| `ota1_dc_gain` | first OTA gain in its SC feedback, worst phase | ≥ 55 dB | 57.12 dB | ss_hot | transistors |
| `ota1_phase_margin` | first OTA phase margin, worst phase | ≥ 60° | 72.89° | ss_cold | transistors |
| `integ1_settling` | first integrator to 0.1% | ≤ 80 ns | 65.66 ns | ss_hot | transistors |
| `integ1_settling` | the same on the flat extraction | ≤ 80 ns | 65.51 ns | ss_hot | extracted integrator |
| `ota1_psrr_mismatch` | first OTA supply rejection, DC to 1 MHz, v1 up to its peak, 10 mismatch samples | ≥ 50 dB | 63.64 dB | tt, sample 2 | transistors |
| `ota1_psrr` | the same, nominal devices | ≥ 50 dB | 61.29 dB | ss_hot | transistors |
| `ota1_psrr_1mhz` | rejection at 1 MHz, 10 samples (stretch) | ≥ 60 dB | 63.56 dB, met | tt, sample 2 | transistors |
| `ota1_cm_phase_margin` | first OTA common-mode loop | ≥ 45° | 104.2° | ss_cold | transistors |
| `ota2_phase_margin` | second OTA phase margin, worst phase | ≥ 60° | 69.06° | ss_cold | transistors |
| `ota2_cm_phase_margin` | second OTA common-mode loop | ≥ 45° | 103.3° | ss_cold | transistors |
| `bias_startup` | bias from zero current to 5% of final | ≤ 5 µs | 2.87 µs | ss_hot | schematic |
| `sndr` | SNDR, -6 dBFS, 20 kHz | ≥ 76 dB | 81.17 dB | ss_hot | model |
| `sndr_stretch` | the same (stretch) | ≥ 80 dB | 81.17 dB, met | ss_hot | model |
| `model_agreement` | corrected mean, model against transistors | ≤ 0.02 | 1.2e-4 | tt | transistors and model |
| `sequencer_failures` | failed checks of the sequencer bench | 0 | 0 | | RTL |
| `sequencer_unknown` | unknown outputs after reset | 0 | 0 | | RTL |
| `flow_violations` | routing violations | 0 | 0 | | routed |
| `flow_slack_slow` | worst setup or hold slack, slow corner, 5% derate | ≥ 0 ns | 0.424 ns | | routed |
| `flow_slack_fast` | the same, fast corner | ≥ 0 ns | 0.149 ns | | routed |
| `switch_tau` | sampling time constant with 1 kΩ, 0.24 to 0.84 V | ≤ 5 ns | 4.68 ns | ss_cold | transistors |
| `dout_hold` | DOUT change after the sampling CLK edge | ≥ 50 ns | 99.16 ns | ff_hot | transistors |
| `dout_setup` | DOUT stable before the next CLK edge | ≥ 50 ns | 92.08 ns | ss_cold | transistors |
| `skipped_decisions` | decisions that did not hold through phase 2 | 0 | 0 | every corner | transistors |
| `input_offset` | input offset, mean ± 3 sigma of 10 samples | ±6 mV | -0.98 to +1.75 mV | tt | transistors |
| `comp_window` | DONE ahead of phase 2, ±0.1 mV input | ≥ 0.5 ns | 1.73 ns | ss_cold | transistors |
| `comp_window_ff_low_supply` | the same, ff at 1.08 V, 105 °C | ≥ 0.5 ns | 4.35 ns | ff_hot at 1.08 V | transistors |
| `comp_window_ff_cold` | the same, ff at 1.32 V, -40 °C | ≥ 0.5 ns | 2.88 ns | ff_hot at -40 °C | transistors |

Every row is met at every locked corner, the stretch rows too. The README gives each row at every
corner, and the crossings of supply, temperature and passives that the locked corners leave out
are in `doc/crossings.md`. At two of them, 1.08 V and 105 °C with best-case passives, the first OTA
leaves saturation before v1's peak swing, so the rejection row has no figure there (Open items).

## Offset

The macro has no trim. Its input-referred offset, read from the first integrator's drift under a
fixed alternating DAC pattern with the inputs shorted and averaged over both pattern polarities,
was +0.39 mV mean with a sigma of 0.45 mV over ten fixed-seed mismatch samples at tt, from -0.27 to
+1.27 mV. That is -0.98 to +1.75 mV at three sigma, or 0.29% of full scale at most.

## Noise and the model's parameters

The model bench simulates each block at the corner and hands the model these parameters (CI run of
commit e61758e):

| Parameter | Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| First OTA DC gain | `ota1_gain_db` | 60.27 | 61.44 | 57.14 | 59.27 | dB |
| First loop feedback factor | `ota1_beta` | 0.613 | 0.625 | 0.642 | 0.597 | |
| First loop crossover | `ota1_loop_ugf_mhz` | 37.8 | 41.6 | 23.8 | 36.0 | MHz |
| First OTA slew rate | `ota1_slew_v_per_us` | 23.3 | 19.3 | 16.0 | 28.0 | V/µs |
| Second OTA DC gain | `ota2_gain_db` | 60.24 | 61.44 | 57.14 | 59.23 | dB |
| Second loop feedback factor | `ota2_beta` | 0.347 | 0.357 | 0.370 | 0.335 | |
| Second loop time constant | `ota2_tau_ns` | 4.89 | 2.91 | 7.93 | 5.13 | ns |
| Second OTA slew rate | `ota2_slew_v_per_us` | 25.7 | 25.4 | 14.1 | 24.8 | V/µs |
| OTA output range where the model clips, differential | `ota_range_v` | 0.685 | 0.657 | 0.521 | 0.678 | V |
| First OTA white noise at its input (estimate) | `ota1_noise_estimate_white_nv_rthz` | 4.67 | 3.88 | 6.81 | 5.40 | nV/√Hz |
| First OTA noise at 1 kHz at its input (estimate) | `ota1_noise_estimate_flicker_1khz_nv_rthz` | 69.1 | 60.7 | 87.4 | 77.3 | nV/√Hz |
| First OTA sampled white noise a sample (estimate) | `ota1_noise_estimate_sampled_rms_uv` | 39.2 | 34.0 | 44.9 | 45.1 | µV rms |
| kT/C a sample, both phases (estimate) | `ktc_noise_estimate_rms_uv` | 102.3 | 88.0 | 111.2 | 119.7 | µV rms |
| Comparator offset | `comp_offset_mv` | -0.005 | 0 | 0 | -0.005 | mV |
| Comparator hysteresis | `comp_hysteresis_mv` | 0 | 0.040 | -0.010 | 0 | mV |
| SNDR, -6 dBFS | `sndr_db` | 82.45 | 82.06 | 81.17 | 81.30 | dB |

The unit counts read from the netlists are 7 and 53 for Cs1 and Cf1, 23, 3 and 29 for C4, C5 and
CF2, and 15 and 19 for the summer. The comparator's staircase resolves 10 µV, so its offset and
hysteresis are figures of the nominal devices to that step; the loop's untrimmed offset (Offset,
above) includes mismatch. The OTA's output range of the model is where its open-loop gain has
fallen tenfold, far beyond the range in which it keeps every device saturated (±0.285 V at ss_hot),
to which the loop is scaled (`doc/coefficients.md`).

The OTA noise is read from the first OTA's own devices in its phase-2 network, referred to its input
with the loop's feedback factor, and fitted as white noise plus flicker noise. The shot noise of the
input pair's gate current is booked apart, as the charge that it adds in one period (below 1 µV),
because with the switches frozen it integrates on the summing node without bound. kT/C is the
noise sampled on Cs1 through the input and top-plate gates and the 1 kΩ source in phase 1, and the
model takes as much again for the transfer in phase 2.

![Spectrum](model_spectrum.png)

*The model's output spectrum for a -6 dBFS tone, 2^16 cycles with a Hann window, at ss_hot, the
corner of the lowest SNDR.*

![SNDR against level](model_sndr_level.png)

*SNDR against input level at ss_hot. The peak is 81.9 dB at -3 dBFS; above -2 dBFS the loop starts
to overload (76.0 dB at -1 dBFS), and at full scale it fails (46.1 dB).*

## Overload

An input of 1.2 of full scale held for 1000 cycles drives both integrators to the model's clipping
range (0.521 V at ss_hot). Once the input returns to the -6 dBFS tone, the model's integrator states
are back inside their normal swing within 15 cycles (2.9 µs). The largest DC input for which both
states stay inside that clipping range from reset is 0.818 of full scale with the ss_hot
parameters. The coefficient selection, which holds the ideal loop to the ±0.285 V in which the
first OTA keeps every device saturated, gives 0.714 of full scale (`doc/coefficients.md`).

## First OTA

![Loop gain and rejection](ota1_loop_rejection.png)

*Left: the first OTA's loop gain in its switched-capacitor feedback in phase 1 and phase 2 at tt,
from the loop bench's voltage and current injection. Right: its rejection from the supply to the
differential output in both phases, at a balanced output and at v1's peak swing either way (the
bench reads the quarters between them too). Both come from the extracted leaves.*

The rejection falls as the output moves off balance, since the two halves of the OTA then turn a
common-mode movement of the output into a differential one; it is read at every quarter of v1's
peak swing. The transient cross-check of an earlier version of this AC bench disagreed with it by
4.4 dB with the tone on both supplies (README, Supply rejection), and stays open.

## Layout

![First integrator](yarrin_int1_layout.png)

The first integrator is drawn: its OTA with a common-centroid input pair, its CMFB, and its
switched-capacitor array with the 7 Cs1 and 53 Cf1 units of each side in one 11 by 11
common-centroid array inside a ring of dummies, 0.09 mm² for the parent. In that run it was clean in the kit's KLayout DRC (antenna
rules are not run) and matched in netgen LVS.
The other blocks are simulated from their schematics and are not drawn.

## Open items

Four items stay open on `signoff/pending`: the run time of the long benches against the 5 minutes
at ss_cold on one thread that Yarrin architecture (Simulation time) gives them, the transient
cross-check of the rejection bench, the first OTA's output range at the hot 1.08 V crossings with
best-case passives (0.190 and 0.220 V against v1's peak of 0.229 V, so the rejection bench gives no
figure there), and one planted schematic slip in the drawn switch array that the switch row cannot
see (LVS catches it). The README gives each with its figure.
