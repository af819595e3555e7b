# Rasbiq datasheet

Rasbiq is a second-order Butterworth gm-C anti-alias low-pass filter on IHP SG13G2 with a 200 kHz corner. It takes a single-ended signal at 1.65 V from a sensor buffer and drives the sampling switch and 2 pF of a SAR ADC. Four identical transconductors (a PMOS pair on an NMOS mirror load) and two capacitors form a two-integrator loop, and a two-stage Miller buffer drives the output. A 4-bit code trims the tail current, and with it the corner, at each process corner and temperature. The offset is not trimmed. Each mirror's diode node sits near 1.65 V, where the loop holds the integrator outputs, and the two cells on n1 carry equal residuals that cancel.

G1's and G2's input pairs sit on a quiet n-well that a long PMOS holds near vdd at DC, with a 1.5 pF capacitor that filters the supply from about 2 kHz up. Their body effect widens the DC input range, and the well does not carry the supply into the band. GQ's and G3's wells sit on their own sources, because their inputs rest at vref and n1.

The pin pd powers the IP down. It opens the reference pin and parks it at vdd, so a PMOS reference source upstream stops too, turns every bias line off, leaves vout at high impedance, and holds both integrating nodes at vref and the quiet well at vdd, so the filter wakes from its operating point.

Every device is sg13_hv, every capacitor cap_cmim and every resistor rppd. All three blocks (the bias, the core and the buffer) are drawn, and the figures below were simulated on the netlists extracted from their GDS unless a table says otherwise. Only the wiring between the blocks is an estimate, four wire loads that the benches add beside the top cell.

The fourth-order variant rasbiq4 has a section of its own at the end.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | analog supply, 3.0 to 3.6 V, and ground |
| vin | input | signal at 1.65 V common mode from a source of up to 10 kOhm |
| vref | input | 1.65 V reference, drives MOS gates only (the benches feed it through 1 kOhm) |
| iref | input | 1 uA sunk by the IP; the pin sits at 1.27 V (fast, 85 C) to 1.71 V (slow, -40 C), the same at codes 0 and 15 |
| trim[3:0] | input | static bias-trim code at vdd CMOS levels, drives switch gates only and must be driven; typical trims to code 7 |
| pd | input | power-down, active high, at vdd CMOS levels; drives gates only and must be driven; best held high during power-up (see Power-up) |
| vout | output | drives the ADC's sampling switch and its 2 pF cap_cmim |

The iref pin voltages come from the common-mode run below. A current source feeding iref from vdd must therefore work with 1.29 V across it at 3.0 V and -40 C.

## Operating conditions

| quantity | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| input common mode | 1.65 V; the DC input range and the common-mode table below give the margins |
| input signal | 60 mVpp nominal; 1% THD at 211 mVpp (tt, 20 kHz, records run) |
| reference current | 1 uA |
| vref | within 25 mV of the input's common mode (see vref against the input's level) |
| load | sg13_hv transmission gate into 2 pF, clocked at 1 MS/s with a 500 ns acquisition. Between acquisitions the capacitor keeps its last sample or is reset to 1.65 V. A converter that discharges it to vss before each acquisition is not supported, because the buffer does not recharge 2 pF from 0 V within the acquisition, and its samples then fail the offset and gain rows. |

## Performance

The runs behind every figure:

| run | command | date | blocks extracted |
|---|---|---|---|
| sign-off | `signoff run signoff/rasbiq.toml` (13 min 35 s) | 2026-12-25 | bias, core and buffer |
| blocks | `signoff run` of signoff/core.toml, signoff/bias.toml and signoff/buffer.toml | 2026-12-25 | each block alone |
| datasheet | `make datasheet-runs`, 57 min on 8 cores (see below) | 2026-12-25 and 26 | bias, core and buffer; the common-mode run and the one-cell runs are schematic |
| rejection curves | `make psrr-plot`, against the same bench run in a checkout of commit fd04f5e | 2026-12-25 | core of each design; bias and buffer schematic |

The datasheet runs of 23:33 to 00:30 UTC ran in three parts with the commands that `make datasheet-runs` lists. The make target stopped at its first sweep with an unmet row (THD at 200 mVpp at slow, 85 C), so the rest ran by hand with the same commands, and the loop now goes on past unmet rows. The vref and supply-rejection sweeps were then run once more with the temperature given, because the first ones held each point twice.
| records | `make records-transistors`, `make model-parameters records` | 2026-12-25 | core (transistors); model |

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, wcs passives) and fast (ff, 3.6 V, bcs passives), each also at -40, 27 and 85 C where a row asks. The column below says what was extracted. The sign-off in the clean-clone .ci/run of 2026-12-26, with rasbiq4 beside it and its bench changes, moved offset_sigma to 1.59 mV, because the seeded mismatch samples drew other values, and THD by at most 0.2 dB; the README gives that run's figures.

| row | limit | figure | where | run | source |
|---|---|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 194.9 to 203.0 kHz | worst tt -40 C, code 3 | sign-off | all extracted |
| dc_gain | 0 +- 0.5 dB | -0.005 dB | fast, code 15 | sign-off | all extracted |
| offset | +- 2 mV | -0.44 mV | slow 85 C, code 14 | sign-off | all extracted |
| offset_sigma | at most 3 mV | 1.26 mV | tt, 30 samples | sign-off | all extracted |
| thd | at most -35 dBc | -52.3 dBc | slow, code 0 | sign-off | all extracted |
| phase_margin | at least 55 deg | 59.2 deg | fast, switch closed | sign-off | all extracted |
| power | at most 150 uW | 90.1 uW | tt, code 15 | sign-off | all extracted |
| function_typical | 0 +- 0.2 dB | -0.011 dB | tt | sign-off | all extracted |
| function | 0 +- 0.5 dB | -0.030 dB | slow, code 0 | sign-off | all extracted |
| startup | +- 10 mV | +0.21 mV | fast | sign-off | all extracted |
| model_agreement | +- 3 % | -1.22 to +1.22 % | slow | sign-off | model against all extracted |
| noise (stretch) | at most 150 uVrms | 51.1 to 70.4 uVrms | fast | sign-off | all extracted, estimated from .noise |
| psrr (stretch) | at least 40 dB | 70.3 dB | fast | sign-off | all extracted |
| core_offset | +- 2 mV | -0.52 mV | slow 85 C, tails at code 15 | blocks | core alone |
| tail_current_steps (codes 6 and 15 against code 0) | at most 3 % | 0.05 to 0.18 % | slow 85 C | blocks | bias alone |
| buffer_phase_margin (into the ADC load) | at least 55 deg | 58.1 deg | fast, switch closed | blocks | buffer alone |
| cell_gain | at least 650 | 1739 | slow 85 C, code 15 | sign-off | schematic cell on the extracted bias |
| model_shape | -0.56 to 0.04 dB | -0.370 to -0.289 dB | slow | sign-off | model |
| butterworth_shape (gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.421 to -0.286 dB | slow -40 C | sign-off | all extracted |
| corner_frequency_margin | 193.8 to 205.9 kHz | 194.9 to 203.0 kHz | tt -40 C | sign-off | all extracted |
| trim_code_inside | codes 1 to 14 | codes 1 to 14 | fast -40 C, slow 85 C | sign-off | all extracted |
| offset_schematic | +- 1.5 mV | -0.44 mV | slow 85 C | sign-off | all extracted |
| peaking | at most 0.2 dB | 0 dB | tt | sign-off | all extracted |
| operating_point (worst vout - vin over 16 codes) | at most 50 mV | 0.50 mV | slow 85 C | sign-off | all extracted |
| gain_margin (buffer loop) | at least 10 dB | 14.7 dB | slow, switch open | sign-off | all extracted |
| dc_gain_samples (each of 30 samples) | 0 +- 0.5 dB | +0.132 dB | tt -40 C, sample 22 | sign-off | all extracted |
| dc_gain_sigma (stretch) | at most 0.06 dB | 0.038 to 0.046 dB | tt -40 C | sign-off | all extracted |
| range_low (DC input floor, 1 mV window) | at most 1.55 V | 1.280 to 1.547 V | slow 85 C, code 14 | sign-off | all extracted |
| range_high (DC input ceiling, 1 mV window) | at least 1.75 V | 1.781 to 1.879 V | slow 85 C, code 14 | sign-off | all extracted |
| well_sag (60 pA drawn from the quiet well, 85 C) | at most 10 mV | 1.47 to 2.28 mV | fast 85 C | sign-off | all extracted |
| range_low_leak | at most 1.55 V | 1.280 to 1.547 V | slow 85 C | sign-off | all extracted |
| range_high_leak | at least 1.75 V | 1.781 to 1.879 V | slow 85 C | sign-off | all extracted |
| psrr_band (worst from 1 kHz to 200 kHz) | at least 50 dB | 51.2 to 55.6 dB | fast 85 C | sign-off | all extracted |
| psrr_band_aim (stretch) | at least 57 dB | 51.2 dB | fast 85 C | sign-off | all extracted, missed |
| psrr_1mhz (our aim 50 dB) | at least 40 dB | 45.2 to 45.6 dB | slow | sign-off | all extracted |
| pd_current (stretch aim 5 nA) | at most 20 nA | 0.07 to 0.31 nA | fast 85 C | sign-off | all extracted |
| wakeup | at most 20 us | 8.9 to 10.6 us | slow -40 C | sign-off | all extracted |
| wakeup_floor (input at 1.55 V) | at most 20 us | 9.56 us | slow 85 C | sign-off | all extracted |
| pd_vout_leak | at most 1 nA | 0.16 to 0.34 nA | fast 85 C | sign-off | all extracted |
| pd_toggle_gain | 0 +- 0.05 dB | -0.0033 dB | slow | sign-off | all extracted |
| pd_toggle_thd | 0 +- 3 dB | +0.78 dB | fast | sign-off | all extracted |

The rows from core_offset down are the project's own, which hold the design review's covering tests, the Butterworth shape, the DC input range with and without the quiet well's leakage, the supply rejection in the band and at 1 MHz, and power-down.

## DC input range

The range bench repeats the trim search, then sweeps vin in 2 mV steps from 1.65 V up to 2.2 V and down to 1.1 V, and gives the input at which vout - vin first leaves 1 mV of its value at 1.65 V. Sign-off run (all extracted), volts:

| point | code | floor | ceiling | point | code | floor | ceiling | point | code | floor | ceiling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3 | 1.421 | 1.851 | slow -40 C | 6 | 1.352 | 1.854 | fast -40 C | 1 | 1.454 | 1.855 |
| tt 27 C | 7 | 1.287 | 1.872 | slow 27 C | 10 | 1.394 | 1.870 | fast 27 C | 4 | 1.377 | 1.871 |
| tt 85 C | 10 | 1.433 | 1.866 | slow 85 C | 14 | 1.547 | 1.781 | fast 85 C | 6 | 1.280 | 1.879 |

At both ends a diode-side pair device leaves saturation: G2's (gate n2) at the floor and G1's (gate vref) at the ceiling, because the mirror's diode node VK rises as the tail current steers into it. G1's and G2's wells sit on the quiet well near vdd, so the body effect raises their VSG by about 0.1 V, which pushed the window at slow, 85 C from 1.60 to 1.72 V (wells on the sources) out to 1.547 to 1.781 V. Below the floor the loop lets go and vout falls towards 0.3 to 0.9 V until the input comes back.

### THD at the floor of the range

The range is narrowest at slow, 85 C, where the trim picks code 14. The function bench at 20 kHz ran there and at typical with the amplitude swept (datasheet run, all three blocks extracted):

| input (mVpp) | tt 27 C, code 7 (dBc) | slow 85 C, code 14 (dBc) |
|---|---|---|
| 30 | -69.8 | -68.8 |
| 60 | -60.9 | -63.0 |
| 100 | -53.2 | -56.6 |
| 150 | -46.3 | -48.8 |
| 200 | -41.0 | -29.3 |

At the nominal 60 mVpp the worst point is no worse than typical, and both stay below -46 dBc up to 150 mVpp. At 200 mVpp the trough of the tone reaches 1.55 V, the floor at that point, and the THD rises to -29.3 dBc against -41.0 dBc at typical, beyond the -35 dBc limit. The limit is met at 60 mVpp at every point of the sign-off run.

The n-well junctions of the two pair wells leak about 20 pA to the substrate at 85 C by the kit's junction data, and no simulation carries them. With 60 pA drawn from the well node in the same bench, the well sits 1.47 to 2.28 mV below vdd at 85 C (worst fast) and the window at slow, 85 C moves by under 0.1 mV.

## Supply rejection

![Supply rejection at the three corners, before and after the quiet wells](psrr_corners.png)

The psrr bench drives the supply through its 1 Ohm with an AC source, with the sampling switch closed. Worst rejection from 1 kHz to 200 kHz, sign-off run (all extracted):

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 55.3 dB | 53.4 dB | 51.5 dB |
| slow | 55.6 dB | 53.4 dB | 51.5 dB |
| fast | 54.9 dB | 53.1 dB | 51.2 dB |

The worst point lies at 200 kHz, the top of the band, at every point. At 27 C the rejection is 70.3 to 71.3 dB at 1 kHz and 45.2 to 45.6 dB at 1 MHz. The plot compares the same bench on the design with all four wells on a filtered vdd (commit fd04f5e), where the band fell to 42.2, 44.5 and 40.1 dB at tt, slow and fast near 130 kHz (27 C). Below the quiet well's corner near 2 kHz the well still follows vdd, which sets the 1 kHz figure. Our aim of 57 dB, what a well held by an ideal source gave on the earlier design, is not reached. On the schematic core the band's worst is 54.3 dB (`signoff sim signoff/rasbiq.toml psrr --corner tt,slow,fast --at temp=-40,27,85 --schematic`), and in scratch runs on copies of the extracted netlist the drawn wiring on vbt and on GQ's and G3's tails accounted for most of the rest.

### With the sampling switch open

![Supply rejection with the sampling switch closed and open](psrr_switch.png)

The same bench at the three corners at 27 C, with the ADC's switch held closed and held open (datasheet run, all three blocks extracted), in dB:

| point | switch | 1 kHz | worst 1 to 200 kHz | 1 MHz | 10 MHz | worst 1 kHz to 10 MHz |
|---|---|---|---|---|---|---|
| tt 27 C | closed | 70.7 | 53.4 at 200 kHz | 45.4 | 37.4 | 37.4 at 10.00 MHz |
| tt 27 C | open | 70.7 | 53.4 at 200 kHz | 45.9 | 30.7 | 30.7 at 10.00 MHz |
| slow 27 C | closed | 70.3 | 53.4 at 200 kHz | 46.3 | 38.0 | 38.0 at 10.00 MHz |
| slow 27 C | open | 70.3 | 53.5 at 200 kHz | 46.9 | 30.6 | 30.6 at 10.00 MHz |
| fast 27 C | closed | 71.0 | 53.1 at 200 kHz | 44.2 | 36.7 | 36.7 at 10.00 MHz |
| fast 27 C | open | 71.0 | 53.2 at 200 kHz | 44.7 | 30.6 | 30.6 at 10.00 MHz |

The switch matters only above about 3 MHz, where the 2 pF it connects loads the buffer's output. With the switch open the rejection falls to 30.6 dB at 10 MHz, the end of the sweep, against 36.7 to 38.0 dB with it closed. The dip near 600 kHz (43 to 45 dB) and the peak near 1.7 MHz are nearly the same in both.

## Power-down

pd high draws 0.07 to 0.31 nA from vdd, the PMOS reference's output device included, and vout leaks at most 0.34 nA with the pin forced to 0.3 or 3.0 V. From pd falling, vout is within 1 mV of its settled value after 8.9 to 10.6 us, and after 8.0 to 11.0 us with the input at 1.55 V, the floor of the range at slow, 85 C. vout is averaged over one ADC clock period for this, because each switch edge kicks it by up to 2 mV for some 20 ns. Datasheet run at the nine points (all three blocks extracted):

| point | current with pd high (nA) | wake-up to 1 mV (us) | wake-up with the input at 1.55 V (us) | vout leakage (nA) |
|---|---|---|---|---|
| tt -40 C | 0.07 | 10.6 | 10.4 | 0.17 |
| tt 27 C | 0.10 | 10.1 | 9.2 | 0.26 |
| tt 85 C | 0.20 | 9.8 | 8.6 | 0.33 |
| slow -40 C | 0.08 | 10.6 | 11.0 | 0.16 |
| slow 27 C | 0.10 | 9.1 | 9.9 | 0.24 |
| slow 85 C | 0.17 | 8.9 | 9.6 | 0.33 |
| fast -40 C | 0.08 | 9.7 | 10.5 | 0.18 |
| fast 27 C | 0.10 | 9.7 | 8.6 | 0.27 |
| fast 85 C | 0.31 | 9.6 | 8.0 | 0.34 |

After a second wake-up the 20 kHz gain and THD equal those of a run that never slept within 0.0033 dB and 0.78 dB (sign-off run). The run that never slept powers up with pd low, so its quiet well is still settling while the tone is read. The vref pin still feeds the core's off devices in power-down, about 19 pA a cell at fast, 85 C in a scratch run outside the project on an earlier design, and that current is not counted.

### Missing reference

Nothing in the IP detects a missing iref. The missing_reference bench powers the IP up with the iref source off and reads vout 800 to 1000 us later, with a 60 mVpp tone at 20 kHz from 700 us (datasheet run, tt, code 7):

| point | iref pin | mean vout (V) | vout - vin (mV) | gain at 20 kHz (dB) |
|---|---|---|---|---|
| tt 27 C | source off, 50 MOhm to vdd | 1.651 | +1.0 | -4.93 |
| tt 27 C | pin open | 0.421 | -1228.6 | -35.51 |

With the bench's 50 MOhm from the pin to vdd still feeding the bias, the filter settles with a normal DC level, but a 20 kHz tone loses 4.9 dB, which puts the corner near 17 kHz if the response keeps its Butterworth shape. With the pin open the tails carry no current, and vout rests near 0.42 V. The design review (F11) found both cases recover when iref returns; that was not run again here. The system must therefore check the reference itself, for example by reading the ADC's code for a known input after power-up.

### Power-up

In power-down a switch holds the quiet well at vdd, so every wake-up starts with the body effect in place. After a power-up with pd low the well has no such help. A diode-connected PMOS lifts it to within a threshold of vdd in microseconds, and the long PMOS brings it the rest of the way with its own time constant. Datasheet run (benches/powerup.sp, slow 85 C, 3.0 V, code 14, input at 1.55 V, pd low from the start, all three blocks extracted):

| quantity | time after the supply ramp starts |
|---|---|
| vout within 1 mV of its final value | 257 us |
| well within 10 mV of vdd | 406 us |

Until then a DC input near the floor of the range can be out of range. We recommend holding pd high during power-up and releasing it once the supply and iref are up, because then the well starts at vdd and the IP settles in the wake-up time above.

## Response at the nine trim points

![Trimmed response at the nine points](response_corners.png)

The trim picks the code whose -3 dB point is nearest 200 kHz. Datasheet run, trim bench (all three blocks extracted):

| point | f0 at code 7 (kHz) | trimmed code | trimmed f0 (kHz) | offset (mV) |
|---|---|---|---|---|
| tt -40 C | 238.1 | 3 | 194.9 | +0.057 |
| tt 27 C | 203.0 | 7 | 203.0 | -0.008 |
| tt 85 C | 179.5 | 10 | 202.4 | -0.123 |
| slow -40 C | 209.3 | 6 | 200.3 | -0.058 |
| slow 27 C | 177.9 | 10 | 200.2 | -0.178 |
| slow 85 C | 156.7 | 14 | 201.2 | -0.443 |
| fast -40 C | 272.3 | 1 | 195.6 | +0.154 |
| fast 27 C | 233.3 | 4 | 201.4 | +0.146 |
| fast 85 C | 206.8 | 6 | 197.5 | +0.124 |

## THD against amplitude

![THD against amplitude](thd_amplitude.png)

Records run at tt and code 7 (extracted core, schematic bias and buffer; the records take the recommended power-up, pd high until 20 us). At 20 kHz the THD is -60.9 dBc at 60 mVpp and reaches 1% at 211 mVpp on the transistors (209 mVpp in the model). Against the input-referred noise at tt (61.8 uVrms, 1 Hz to 200 kHz) that gives a dynamic range of 61.6 dB. The note Records of the filter gives the sweeps against amplitude and frequency on both.

## Step

![Step response](step.png)

| step | overshoot | settling to 0.1% |
|---|---|---|
| 10 mV | 3.6% | 7.8 us |
| 60 mV | 3.1% | 6.3 us |

Transistors at tt, code 7, with the sampling switch held closed (records run, extracted core, schematic bias and buffer). With the ADC clocked, each switch edge kicks vout by up to 1.7 mV for about 40 ns (a run on the design of commit 584e7a9, not repeated).

## Common-mode range

One schematic transconductor sits on the real bias block at the code, with both inputs at 1.65 V, its output held at 1.65 V and its well on vdd (where G1's and G2's quiet well rests at DC), and the core loads vbt. The run takes the schematic blocks, because it probes the cell's and the buffer's devices by name, which an extraction renumbers, and at DC the extraction adds only capacitance. GQ and G3 have their wells on their sources, which lowers their VGS and only raises their ceiling. A buffer on the bias block follows 1.65 V beside it. The saturation voltages (VDSsat) and gate-source voltages (VGS, magnitudes) are the devices' own at that operating point.

| node | floor | ceiling |
|---|---|---|
| diode-side input (vref of G1, GQ and G3, n2 of G2) | VK + VDSsat(pair) - VGS(pair) | vdd - VDSsat(tail) - VGS(pair) |
| output-side input (vin of G1, n1 of G3 and GQ, vref of G2) | 1.65 V + VDSsat(pair) - VGS(pair) | vdd - VDSsat(tail) - VGS(pair) |
| output (n1, n2) | where the top segment of the output stack leaves saturation | 1.65 V + VGS(pair) - VDSsat(pair) |

vref feeds both sides, so its range is the overlap of the two. Datasheet run (schematic blocks), ranges in V, margin from a 60 mVpp signal at 1.65 V to the nearest end:

| point | vdd (V) | code | iref pin (V) | VK (V) | vin and n1 as inputs | vref | n2 as input | n1 and n2 as outputs | buffer input | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3.30 | 0 | 1.602 | 1.355 | 0.71 to 2.12 | 0.71 to 2.12 | 0.42 to 2.12 | 0.57 to 2.59 | 0.26 to 2.38 | 445 (vin and n1 as inputs) |
| tt -40 C | 3.30 | 15 | 1.602 | 1.790 | 0.69 to 2.02 | 0.83 to 2.02 | 0.83 to 2.02 | 0.89 to 2.61 | 0.26 to 2.38 | 336 (vin and n1 as inputs) |
| tt 27 C | 3.30 | 0 | 1.494 | 1.384 | 0.78 to 2.14 | 0.78 to 2.14 | 0.51 to 2.14 | 0.64 to 2.52 | 0.31 to 2.43 | 462 (vin and n1 as inputs) |
| tt 27 C | 3.30 | 15 | 1.494 | 1.902 | 0.75 to 2.02 | 1.01 to 2.02 | 1.01 to 2.02 | 1.02 to 2.55 | 0.31 to 2.43 | 339 (vin and n1 as inputs) |
| tt 85 C | 3.30 | 0 | 1.386 | 1.417 | 0.85 to 2.16 | 0.85 to 2.16 | 0.61 to 2.16 | 0.71 to 2.45 | 0.39 to 2.47 | 483 (vin and n1 as inputs) |
| tt 85 C | 3.30 | 15 | 1.386 | 2.015 | 0.81 to 2.03 | 1.18 to 2.03 | 1.18 to 2.03 | 1.15 to 2.49 | 0.39 to 2.47 | 348 (vin and n1 as inputs) |
| slow -40 C | 3.00 | 0 | 1.713 | 1.416 | 0.76 to 1.87 | 0.76 to 1.87 | 0.52 to 1.87 | 0.58 to 2.54 | 0.28 to 2.03 | 188 (vin and n1 as inputs) |
| slow -40 C | 3.00 | 15 | 1.713 | 1.865 | 0.74 to 1.76 | 0.95 to 1.76 | 0.95 to 1.76 | 0.91 to 2.56 | 0.28 to 2.03 | 80 (vin and n1 as inputs) |
| slow 27 C | 3.00 | 0 | 1.604 | 1.446 | 0.83 to 1.89 | 0.83 to 1.89 | 0.62 to 1.89 | 0.65 to 2.47 | 0.33 to 2.07 | 207 (vin and n1 as inputs) |
| slow 27 C | 3.00 | 15 | 1.604 | 1.981 | 0.80 to 1.76 | 1.13 to 1.76 | 1.13 to 1.76 | 1.04 to 2.50 | 0.33 to 2.07 | 85 (vin and n1 as inputs) |
| slow 85 C | 3.00 | 0 | 1.495 | 1.481 | 0.89 to 1.91 | 0.89 to 1.91 | 0.72 to 1.91 | 0.72 to 2.41 | 0.39 to 2.12 | 230 (vin and n1 as inputs) |
| slow 85 C | 3.00 | 15 | 1.495 | 2.098 | 0.86 to 1.77 | 1.31 to 1.77 | 1.31 to 1.77 | 1.17 to 2.44 | 0.39 to 2.12 | 94 (vin and n1 as inputs) |
| fast -40 C | 3.60 | 0 | 1.488 | 1.291 | 0.68 to 2.39 | 0.68 to 2.39 | 0.32 to 2.39 | 0.56 to 2.62 | 0.24 to 2.73 | 710 (vin and n1 as inputs) |
| fast -40 C | 3.60 | 15 | 1.488 | 1.712 | 0.66 to 2.28 | 0.72 to 2.28 | 0.72 to 2.28 | 0.87 to 2.64 | 0.24 to 2.73 | 601 (vin and n1 as inputs) |
| fast 27 C | 3.60 | 0 | 1.381 | 1.319 | 0.75 to 2.41 | 0.75 to 2.41 | 0.41 to 2.41 | 0.63 to 2.55 | 0.31 to 2.78 | 727 (vin and n1 as inputs) |
| fast 27 C | 3.60 | 15 | 1.381 | 1.820 | 0.72 to 2.28 | 0.89 to 2.28 | 0.89 to 2.28 | 0.99 to 2.58 | 0.31 to 2.78 | 604 (vin and n1 as inputs) |
| fast 85 C | 3.60 | 0 | 1.274 | 1.350 | 0.81 to 2.43 | 0.81 to 2.43 | 0.51 to 2.43 | 0.70 to 2.49 | 0.39 to 2.82 | 747 (vin and n1 as inputs) |
| fast 85 C | 3.60 | 15 | 1.274 | 1.927 | 0.78 to 2.29 | 1.05 to 2.29 | 1.05 to 2.29 | 1.12 to 2.52 | 0.39 to 2.82 | 501 (n1 and n2 as outputs) |

Least margin from 1.65 V +- 30 mV to a range end: 80 mV (vin and n1 as inputs, slow -40 C, code 15).

- The tightest point is now the ceiling of the cell inputs at slow, -40 C and code 15 (1.76 V), because the body effect raises each pair's VGS against the tail's headroom at 3.0 V. The trim picks code 6 there, and the range bench finds the window up to 1.855 V.
- The diode-side floor is highest at slow, 85 C and code 15 (1.31 V), below the range bench's 1.547 V, because this table holds the pair at its balanced point while the range bench steers its whole tail into one side.
- The output range never limits.
- The iref pin sits at 1.27 V (fast, 85 C) to 1.71 V (slow, -40 C), the same at codes 0 and 15.

## vref against the input's level

The cells compare each node with vref, so vref should sit at the input's common mode. With vin at 1.65 V and vref moved, the trim bench gives f0 at the code that each point trims to with vref at 1.65 V, and the function bench the THD of a 60 mVpp tone at 20 kHz at that code (datasheet run, all three blocks extracted):

| point | code | vref - 1.65 V (mV) | f0 (kHz) | f0 change (%) | THD at 60 mVpp (dBc) |
|---|---|---|---|---|---|
| tt 27 C | 7 | -100 | 160.7 | -20.8 | -37.8 |
| tt 27 C | 7 | -50 | 193.7 | -4.6 | -46.7 |
| tt 27 C | 7 | -25 | 201.4 | -0.8 | -54.1 |
| tt 27 C | 7 | +0 | 203.0 | +0.0 | -60.9 |
| tt 27 C | 7 | +25 | 198.9 | -2.0 | -50.2 |
| tt 27 C | 7 | +50 | 188.7 | -7.0 | -44.6 |
| tt 27 C | 7 | +100 | 150.6 | -25.8 | -36.6 |
| slow -40 C | 6 | -100 | 141.7 | -29.3 | -33.5 |
| slow -40 C | 6 | -50 | 187.1 | -6.6 | -43.4 |
| slow -40 C | 6 | -25 | 197.7 | -1.3 | -50.8 |
| slow -40 C | 6 | +0 | 200.3 | +0.0 | -58.7 |
| slow -40 C | 6 | +25 | 194.8 | -2.8 | -47.5 |
| slow -40 C | 6 | +50 | 181.2 | -9.6 | -41.6 |
| slow -40 C | 6 | +100 | 131.0 | -34.6 | -32.5 |

Within 25 mV f0 moves by at most 2.8% and the THD stays below -47 dBc. 50 mV costs up to 9.6% of f0, which the trim cannot take back if it was set with vref elsewhere, and 100 mV brings the THD to -32.5 dBc at slow, beyond the -35 dBc limit. We therefore specify vref within 25 mV of the input's common mode.

## f0 against temperature and supply

![f0 at code 7 against temperature and supply](f0_drift.png)

At a fixed code, with the constant 1 uA iref of the benches, f0 follows the pairs' gm, which is close to weak inversion. Datasheet run, tt at code 7 (the code that typical trims to at 27 C):

Typical (tt, 3.3 V) at code 7.

| temp (C) | f0 (kHz) | against 27 C (%) | best code | exponent | iref / iref(27 C) to hold f0 | PTAT ratio | f0 error with a PTAT iref (%) |
|---|---|---|---|---|---|---|---|
| -40 | 238.1 | +17.3 | 3 | 0.639 | 0.779 | 0.777 | -0.2 |
| 0 | 216.0 | +6.4 | 5 | 0.653 | 0.910 | 0.910 | +0.0 |
| 27 | 203.0 | +0.0 | 7 | 0.660 | 1.000 | 1.000 | +0.0 |
| 55 | 191.0 | -5.9 | 8 | 0.668 | 1.096 | 1.093 | -0.1 |
| 85 | 179.5 | -11.6 | 10 | 0.674 | 1.200 | 1.193 | -0.4 |

Typical (tt, 27 C) at code 7.

| vdd (V) | f0 (kHz) | against 3.3 V (%) | best code |
|---|---|---|---|
| 3.0 | 202.0 | -0.52 | 7 |
| 3.3 | 203.0 | +0.00 | 7 |
| 3.6 | 203.6 | +0.30 | 7 |

A part trimmed once at 27 C therefore runs 17% fast at -40 C and 12% slow at 85 C (datasheet run), outside 190 to 210 kHz. To hold f0, iref must rise with temperature as (f0(27 C)/f0(T))^(1/n), where n is the slope of log f0 against log tail current over the 16 codes. The table's last columns compare that iref with a current proportional to absolute temperature and give the f0 error such a current would leave, estimated from the exponent.

The drift bench then ran with such a PTAT iref, 1 uA at 27 C scaled by the absolute temperature, at code 7 (datasheet run, tt, all three blocks extracted):

| temp (C) | iref (uA) | f0 (kHz) | against 27 C (%) |
|---|---|---|---|
| -40 | 0.7768 | 204.0 | +0.5 |
| 0 | 0.9100 | 203.7 | +0.3 |
| 27 | 1.0000 | 203.0 | +0.0 |
| 55 | 1.0933 | 202.0 | -0.5 |
| 85 | 1.1932 | 200.8 | -1.1 |

f0 then stays within 1.1% of its 27 C value from -40 to 85 C, against 17% and 12% with a constant iref, so a part trimmed once at 27 C stays inside 190 to 210 kHz when its reference is PTAT. The simulated error is a little larger than the estimate (-0.4% at 85 C), because the exponent itself rises with temperature. Otherwise the trim code must follow temperature, as the best codes show.

The trim bench's operating point failed at tt and 0 C at 14 of its 16 codes in an earlier design (note Trim bench operating point at 0 C), so the temperature runs above use a copy of the trim deck with a .nodeset of n1, n2 and vout at 1.65 V (benches/drift.sp).

## Error budget

### Systematic offset by source

Each cell pushes go (VK - 1.65 V) into its output node. Referred to the output, G1, G2 and GQ each give -e/A and G3 gives +e/A, with e = VK - 1.65 V and A the cell's gain, so G3 cancels GQ and the cells leave -(e1 + e2)/A. The buffer adds its own vout - n2. Datasheet run, at the code that the trim picks (e from each cell's diode node, all three blocks extracted, A from the schematic cell at the same point and code):

Diode node of each cell in the loop against 1.65 V, and one cell's gain (schematic cell).

| point | code | A | e G1 (mV) | e G2 (mV) | e GQ (mV) | e G3 (mV) | n1 - 1.65 V (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 3 | 3425 | -186 | -186 | -185 | -185 | -0.060 |
| tt 27 C | 7 | 2695 | +9 | +9 | +10 | +10 | +0.004 |
| tt 85 C | 10 | 2162 | +196 | +196 | +197 | +197 | +0.117 |
| slow -40 C | 6 | 3132 | -24 | -25 | -24 | -24 | -0.008 |
| slow 27 C | 10 | 2437 | +180 | +180 | +181 | +181 | +0.084 |
| slow 85 C | 14 | 1809 | +414 | +416 | +416 | +416 | +0.292 |
| fast -40 C | 1 | 3642 | -321 | -322 | -321 | -321 | -0.101 |
| fast 27 C | 4 | 2953 | -169 | -169 | -168 | -168 | -0.069 |
| fast 85 C | 6 | 2484 | -32 | -32 | -32 | -32 | -0.017 |

Output offset by source (mV).

| point | code | G1 | G2 | GQ | G3 | G3 + GQ | buffer | sum | operating point | trim bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3 | +0.054 | +0.054 | +0.054 | -0.054 | +0.000 | -0.052 | +0.056 | +0.057 | +0.057 |
| tt 27 C | 7 | -0.003 | -0.003 | -0.004 | +0.004 | +0.000 | -0.002 | -0.008 | -0.008 | -0.008 |
| tt 85 C | 10 | -0.090 | -0.091 | -0.091 | +0.091 | +0.000 | +0.058 | -0.123 | -0.123 | -0.123 |
| slow -40 C | 6 | +0.008 | +0.008 | +0.008 | -0.008 | +0.000 | -0.074 | -0.058 | -0.058 | -0.058 |
| slow 27 C | 10 | -0.074 | -0.074 | -0.074 | +0.074 | +0.000 | -0.029 | -0.177 | -0.178 | -0.178 |
| slow 85 C | 14 | -0.229 | -0.230 | -0.230 | +0.230 | +0.000 | +0.024 | -0.435 | -0.443 | -0.443 |
| fast -40 C | 1 | +0.088 | +0.088 | +0.088 | -0.088 | +0.000 | -0.027 | +0.149 | +0.154 | +0.154 |
| fast 27 C | 4 | +0.057 | +0.057 | +0.057 | -0.057 | +0.000 | +0.031 | +0.145 | +0.146 | +0.146 |
| fast 85 C | 6 | +0.013 | +0.013 | +0.013 | -0.013 | +0.000 | +0.098 | +0.124 | +0.124 | +0.124 |

The diode nodes of G3 and GQ agree within 1 mV at every point, so their residuals cancel at the output, now that both wells sit on their own sources as well. G1's and G2's diode nodes, on the quiet well, stay within 1 mV of GQ's. The worst offset, -0.44 mV at slow, 85 C, is under a quarter of the 2 mV limit.

### Offset sigma by device group

Datasheet run, with only one group's devices mismatched in each run (the kit's mm_ok switched off on the others, in copies of the netlists under build/; an rppd of the buffer or the bias block draws with its block). The power-down switches, the dummies and the quiet well's devices fall in the groups by their type (a core NMOS with the mirrors, the long PMOS on vbt with the tails, any other core PMOS with the pairs); none of them carries signal current.

tt 3.3 V 27 C, code 7, 30 samples with seeds 1 to 30, on the extracted IP and on the schematic of all three blocks.

| group | devices, extracted bias, buffer, core | sigma, extracted bias, buffer, core (mV) | devices, all schematic | sigma, all schematic (mV) |
|---|---|---|---|---|
| pairs | 46 | 0.702 | 12 | 0.670 |
| mirrors | 42 | 0.937 | 34 | 0.929 |
| tails | 14 | 0.002 | 14 | 0.002 |
| bias | 123 | 0.007 | 47 | 0.007 |
| buffer | 42 | 0.716 | 20 | 0.553 |
| root-sum-square of the groups |  | 1.372 |  | 1.272 |
| every device at once | 267 | 1.263 | 127 | 1.646 |

On the extracted IP every device at once gives 1.26 mV, as the sign-off run's offset_sigma does, against 1.65 mV on the schematic. The extraction splits every multi-finger device into its fingers (267 MOS devices against 127, dummies included), each with its own draw, so the 30 seeds' draws fall differently in the two runs. The buffer's group reads 0.72 mV extracted and 0.55 mV schematic, and the root-sum-square of the groups 1.37 and 1.27 mV. With 30 samples a sigma is known to about 13%, so these differences show how loose each estimate is rather than a change in the design. The mirrors of the four cells are the largest group in both runs, the pairs and the buffer next.

### f0 over the corners before and after trim

Datasheet run, trim bench at the nine points, all three blocks extracted.

|  | lowest (kHz) | highest (kHz) | highest / lowest | worst against 200 kHz (%) |
|---|---|---|---|---|
| before trim (code 7) | 156.7 | 272.3 | 1.738 | +36.2 |
| after trim | 194.9 | 203.0 | 1.042 | -2.6 |

The trim brings every point within 2.6% of 200 kHz, inside the 3.8% that its widest step allows.

## rasbiq4

rasbiq4 is the fourth-order variant, with the same pins, operating conditions and blocks. Between the bias block and the buffer it puts two section cores in cascade, section A (Q 0.541, C1 three units and C2 fourteen) on vin and section B (Q 1.307, C1 and C2 seven units each) on section A's n2. Each has the core's wiring of four transconductors, its hold switches and its quiet pair well, so the power-down and the input range work as in rasbiq. One bias block and one trim code set all eight tails.

| run | command | date | blocks extracted |
|---|---|---|---|
| sign-off | `signoff run signoff/rasbiq4.toml`, in the clean-clone .ci/run of commit 376a1f7 | 2026-12-26 | bias, section A, section B and buffer |
| section cores | `signoff run signoff/core.toml`, in the same .ci/run | 2026-12-26 | each core alone |
| offset by section | `make datasheet4-runs`, on the sign-off's trim codes | 2026-12-26 | bias, section A, section B and buffer |

### Performance of rasbiq4

| row | limit | figure | where | run |
|---|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 194.2 to 202.0 kHz | worst fast 27 C, code 3 | sign-off |
| dc_gain | 0 +- 0.5 dB | -0.010 dB | fast, code 15 | sign-off |
| offset | +- 2 mV | -0.80 mV | slow 85 C, code 13 | sign-off |
| offset_sigma | at most 3 mV | 2.32 mV | tt, 30 samples | sign-off |
| thd | at most -35 dBc | -47.0 dBc | slow, code 0 | sign-off |
| phase_margin | at least 55 deg | 59.7 deg | fast, switch closed | sign-off |
| power | at most 150 uW | 120.2 uW | tt, code 15 | sign-off |
| function_typical | 0 +- 0.2 dB | -0.008 dB | tt | sign-off |
| function | 0 +- 0.5 dB | -0.027 dB | slow, code 0 | sign-off |
| startup | +- 10 mV | +0.16 to +0.33 mV | fast | sign-off |
| model_agreement | +- 3 % | -1.13 to +1.30 % | slow | sign-off, model against the transistors |
| noise (stretch) | at most 150 uVrms | 79.8 to 110.4 uVrms | fast | sign-off, estimated from .noise |
| psrr (stretch) | at least 40 dB | 61.1 dB | fast | sign-off |
| shape_150k (gain at 150 kHz against DC) | -0.76 to -0.06 dB | -0.64 to +0.044 dB | fast 85 C | sign-off, missed |
| shape_peaking | at most 0.5 dB | 0 to 0.25 dB | fast 85 C | sign-off |
| alias_rejection (at 1.02 MHz) | at least 50 dB | 70.4 to 75.7 dB | slow -40 C | sign-off |
| corner_frequency_margin | 193.8 to 205.9 kHz | 194.2 to 202.0 kHz | fast 27 C | sign-off |
| trim_code_inside | codes 1 to 14 | codes 1 to 13 | fast -40 C, slow 85 C | sign-off |
| operating_point | at most 50 mV | 1.02 mV | slow 85 C | sign-off |
| gain_margin | at least 10 dB | 14.8 dB | slow, switch open | sign-off |
| dc_gain_samples | 0 +- 0.5 dB | -0.160 dB | tt -40 C, sample 13 | sign-off |
| dc_gain_sigma (stretch) | at most 0.06 dB | 0.059 to 0.071 dB | tt -40 C | sign-off, missed |
| model_shape (the model at 150 kHz) | -0.76 to -0.06 dB | -0.50 to -0.027 dB | fast | sign-off, model, missed |
| range_low and range_low_leak | at most 1.55 V | 1.542 V | slow 85 C, code 13 | sign-off |
| range_high and range_high_leak | at least 1.75 V | 1.777 V | slow 85 C, code 13 | sign-off |
| well_sag (60 pA from each quiet well) | at most 10 mV | 2.28 mV | fast 85 C | sign-off |
| psrr_band (1 kHz to 200 kHz) | at least 50 dB | 39.1 to 43.1 dB | fast 85 C, at 200 kHz | sign-off, missed |
| psrr_1mhz | at least 40 dB | 42.4 to 43.5 dB | slow | sign-off |
| pd_current | at most 20 nA | 0.14 to 0.47 nA | fast 85 C | sign-off |
| wakeup | at most 20 us | 12.2 to 15.2 us | slow 27 C | sign-off |
| wakeup_floor (input at 1.55 V) | at most 20 us | 12.8 us | slow 85 C | sign-off |
| pd_vout_leak | at most 1 nA | 0.16 to 0.34 nA | fast 85 C | sign-off |
| pd_toggle_gain | 0 +- 0.05 dB | -0.0094 dB | slow | sign-off |
| pd_toggle_thd | 0 +- 3 dB | +1.25 dB | fast | sign-off |
| startup_cold (fast -40 C, code 1) | +- 10 mV | -0.16 mV | fast -40 C | sign-off |
| section_a_offset, section_b_offset (each alone, code 15) | +- 2 mV | -0.52 mV each | slow 85 C | section cores |

The three missed rows and the stretch row stand on the pending list. The shape spreads 0.68 dB over the nine points against a window of 0.70 dB, and whole units of the section arrays leave no ratio that centres it (note Section ratios in whole units). Section B's resonance carries the supply ripple that it takes in on its own n1 to the output near 200 kHz (note Supply rejection of the fourth-order variant). The wake-up is 3 to 5 us longer than rasbiq's, with two sections to settle.

### Response at the nine trim points

![rasbiq4 trimmed response](response_rasbiq4_corners.png)

The trim bench of the sign-off, at the code that each point picks.

| point | code | -3 dB corner (kHz) | gain at 100 kHz (dB) | gain at 150 kHz (dB) | peaking (dB) | rejection at 1.02 MHz (dB) |
|---|---|---|---|---|---|---|
| tt -40 C | 3 | 200.0 | -0.049 | -0.422 | 0 | 72.3 |
| tt 27 C | 6 | 199.1 | +0.008 | -0.344 | 0.009 | 74.3 |
| tt 85 C | 9 | 200.1 | +0.076 | -0.212 | 0.081 | 75.7 |
| slow -40 C | 5 | 195.8 | -0.144 | -0.640 | 0 | 70.4 |
| slow 27 C | 9 | 198.1 | -0.096 | -0.530 | 0 | 71.1 |
| slow 85 C | 13 | 200.8 | -0.039 | -0.391 | 0 | 72.1 |
| fast -40 C | 1 | 200.4 | +0.059 | -0.233 | 0.062 | 72.8 |
| fast 27 C | 3 | 194.2 | +0.129 | -0.236 | 0.138 | 74.2 |
| fast 85 C | 6 | 202.0 | +0.209 | +0.044 | 0.254 | 74.1 |

The fourth-order Butterworth gives -0.02 dB at 100 kHz, -0.41 dB at 150 kHz and 56.6 dB at 1.02 MHz. The response has a notch near 1.05 MHz and flattens near -70 dB above it, where the sections' feedthrough takes over, so the rejection at 1.02 MHz is some 15 dB better than the ideal filter's and the rejection at 2 MHz and beyond is about 70 dB.

### Offset by section

Datasheet run, at the code that the trim picks. Each stage's share is its output less its input: section A is n2a - vin, section B n2 - n2a and the buffer vout - n2.

| point | code | mean e, section A (mV) | mean e, section B (mV) | section A (mV) | section B (mV) | buffer (mV) | sum (mV) | trim bench (mV) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3 | -185 | -185 | +0.109 | +0.109 | -0.052 | +0.166 | +0.166 |
| tt 27 C | 6 | -25 | -25 | +0.018 | +0.018 | -0.002 | +0.035 | +0.035 |
| tt 85 C | 9 | +160 | +160 | -0.143 | -0.143 | +0.058 | -0.229 | -0.229 |
| slow -40 C | 5 | -55 | -55 | +0.035 | +0.035 | -0.074 | -0.004 | -0.004 |
| slow 27 C | 9 | +148 | +148 | -0.119 | -0.119 | -0.029 | -0.267 | -0.267 |
| slow 85 C | 13 | +381 | +381 | -0.413 | -0.413 | +0.024 | -0.803 | -0.803 |
| fast -40 C | 1 | -321 | -321 | +0.181 | +0.181 | -0.027 | +0.336 | +0.336 |
| fast 27 C | 3 | -206 | -206 | +0.138 | +0.138 | +0.031 | +0.306 | +0.306 |
| fast 85 C | 6 | -32 | -32 | +0.026 | +0.026 | +0.098 | +0.150 | +0.150 |

The two sections carry the same residual at every point, because their cells are alike and sit on one bias line, so the systematic offset of rasbiq4 is about twice a section's plus the buffer's, -0.80 mV at slow 85 C against -0.44 mV for rasbiq. Each section alone gives -0.52 mV at slow 85 C and code 15 (section_a_offset and section_b_offset). The offset sigma over 30 samples is 2.32 mV against 1.59 mV for rasbiq in the same CI run; a split of rasbiq4's sigma by device group was not run.

### Power and area

| quantity | rasbiq | rasbiq4 |
|---|---|---|
| supply power, tt, code 15 | 90.1 uW | 120.2 uW |
| tails at code 15 | four | eight, 2.3 uA each |
| drawn cores | core, 29,190 um2 | section A 33,054 um2 and section B 29,190 um2 |
| bias and buffer | 5,923 and 6,331 um2 | the same blocks |
| drawn blocks in all | 41,444 um2 | 74,498 um2 |

The second section adds 9.1 uA at code 15, its four tails at the current of the first section's. The areas are those of the drawn blocks alone; the assembled IP is not drawn yet.
