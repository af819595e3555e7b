# Rasbiq datasheet

Rasbiq is a second-order Butterworth gm-C anti-alias low-pass filter on IHP SG13G2 with a 200 kHz corner. It takes a single-ended signal at 1.65 V from a sensor buffer and drives the sampling switch and 2 pF of a SAR ADC. Four identical transconductors (a PMOS pair on an NMOS mirror load) and two capacitors form a two-integrator loop, and a two-stage Miller buffer drives the output. A 4-bit code trims the tail current, and with it the corner, at each process corner and temperature. The offset is not trimmed. Each mirror's diode node sits near 1.65 V, where the loop holds the integrator outputs, and the two cells on n1 carry equal residuals that cancel.

Every device is sg13_hv, every capacitor cap_cmim and every resistor rppd. The core (the four transconductors, the tail array and the capacitor array) is drawn, and the figures below were simulated on the netlist extracted from its GDS, with the bias block and the buffer as schematic transistors.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | analog supply, 3.0 to 3.6 V, and ground |
| vin | input | signal at 1.65 V common mode from a source of up to 10 kOhm |
| vref | input | 1.65 V reference, drives MOS gates only (the benches feed it through 1 kOhm) |
| iref | input | 1 uA sunk by the IP; the pin sits at 1.27 V (fast, 85 C) to 1.71 V (slow, -40 C), the same at codes 0 and 15 |
| trim[3:0] | input | static bias-trim code at vdd CMOS levels, drives switch gates only and must be driven; typical trims to code 6 |
| vout | output | drives the ADC's sampling switch and its 2 pF cap_cmim |

The iref pin voltages come from the common-mode run below. A current source feeding iref from vdd must therefore work with 1.29 V across it at 3.0 V and -40 C.

## Operating conditions

| quantity | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| input common mode | 1.65 V; the common-mode table below gives the margins |
| input signal | 60 mVpp nominal; 1% THD at 188 mVpp (tt, 20 kHz) |
| reference current | 1 uA |
| load | sg13_hv transmission gate into 2 pF, clocked at 1 MS/s with a 500 ns acquisition |

## Performance

The runs behind every figure:

| run | command | date | blocks extracted |
|---|---|---|---|
| sign-off | `signoff run signoff/rasbiq.toml` (3 min 29 s) | 2026-12-25 | core; bias and buffer schematic |
| core | `signoff run signoff/core.toml` | 2026-12-25 | core alone |
| datasheet | `make datasheet-runs` (3 min 48 s) | 2026-12-25 | core; bias and buffer schematic; the one-cell runs are schematic |
| records | `make records-transistors`, `make model-parameters records` | 2026-12-25 | core (transistors); model |

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, wcs passives) and fast (ff, 3.6 V, bcs passives), each also at -40, 27 and 85 C where a row asks. signoff's own tables call every row of the sign-off run "met on the schematic" because the bias and buffer are schematic; the column below says what was extracted.

| row | limit | figure | where | run | source |
|---|---|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 196.3 to 203.9 kHz | worst fast 27 C, code 4 | sign-off | core extracted |
| dc_gain | 0 +- 0.5 dB | -0.005 dB | fast, code 0 | sign-off | core extracted |
| offset | +- 2 mV | -0.49 mV | slow 85 C, code 13 | sign-off | core extracted |
| offset_sigma | at most 3 mV | 2.06 mV | tt, 30 samples | sign-off | core extracted |
| thd | at most -35 dBc | -51.4 dBc | slow, code 0 | sign-off | core extracted |
| phase_margin | at least 55 deg | 59.0 deg | fast, switch closed | sign-off | core extracted |
| power | at most 150 uW | 85.2 uW | tt, code 15 | sign-off | core extracted |
| function_typical | 0 +- 0.2 dB | -0.0005 dB | tt | sign-off | core extracted |
| function | 0 +- 0.5 dB | -0.010 dB | slow, code 0 | sign-off | core extracted |
| startup | +- 10 mV | -0.034 mV | slow | sign-off | core extracted |
| model_agreement | +- 3 % | +0.22 to +0.33 % | slow | sign-off | model against core extracted |
| noise (stretch) | at most 150 uVrms | 54.9 to 77.1 uVrms | fast | sign-off | core extracted, estimated from .noise |
| psrr (stretch) | at least 40 dB | 96.3 dB | fast | sign-off | core extracted |
| core_offset | +- 2 mV | -0.64 mV | slow 85 C, tails at code 15 | core | core extracted |
| cell_gain | at least 650 | 1556 | fast 85 C, code 15 | sign-off | schematic cell |
| model_shape | -0.56 to 0.04 dB | -0.220 to -0.059 dB | fast | sign-off | model |
| butterworth_shape (gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.259 to -0.093 dB | fast 27 C | sign-off | core extracted |
| corner_frequency_margin | 193.8 to 205.9 kHz | 196.3 to 203.9 kHz | fast 27 C | sign-off | core extracted |
| trim_code_inside | codes 1 to 14 | codes 1 to 13 | fast -40 C, slow 85 C | sign-off | core extracted |
| offset_schematic | +- 1.5 mV | -0.49 mV | slow 85 C | sign-off | core extracted |
| peaking | at most 0.2 dB | 0.009 dB | tt | sign-off | core extracted |
| operating_point (worst vout - vin over 16 codes) | at most 50 mV | 0.64 mV | slow 85 C | sign-off | core extracted |
| gain_margin (buffer loop) | at least 10 dB | 15.8 dB | slow, switch open | sign-off | core extracted |
| dc_gain_samples (each of 30 samples) | 0 +- 0.5 dB | +0.119 dB | tt -40 C, sample 29 | sign-off | core extracted |
| dc_gain_sigma (stretch) | at most 0.06 dB | 0.044 to 0.053 dB | tt -40 C | sign-off | core extracted |

The rows from butterworth_shape down are the project's own, which hold the design review's covering tests and the Butterworth shape.

## Response at the nine trim points

![Trimmed response at the nine points](response_corners.png)

The trim picks the code whose -3 dB point is nearest 200 kHz. Datasheet run, trim bench:

| point | code | f0 (kHz) | point | code | f0 (kHz) | point | code | f0 (kHz) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3 | 200.3 | slow -40 C | 5 | 196.3 | fast -40 C | 1 | 200.7 |
| tt 27 C | 6 | 197.3 | slow 27 C | 9 | 197.3 | fast 27 C | 4 | 203.9 |
| tt 85 C | 9 | 196.6 | slow 85 C | 13 | 198.8 | fast 85 C | 6 | 197.6 |

## THD against amplitude

![THD against amplitude](thd_amplitude.png)

At 20 kHz, tt and code 6, the THD is -59.7 dBc at 60 mVpp and reaches 1% at 188 mVpp on the transistors (186 mVpp in the model). Against the input-referred noise at tt (66.9 uVrms, 1 Hz to 200 kHz) that gives a dynamic range of 59.9 dB. The note Records of the filter gives the sweeps against amplitude and frequency on both.

## Step

![Step response](step.png)

| step | overshoot | settling to 0.1% |
|---|---|---|
| 10 mV | 5.2% | 8.8 us |
| 60 mV | 4.3% | 9.0 us |

Transistors at tt, code 6, with the sampling switch held closed (records run). With the ADC clocked, each switch edge kicks vout by up to 1.7 mV for about 40 ns.

## Common-mode range

One schematic transconductor sits on the real bias block at the code, with both inputs at 1.65 V and its output held at 1.65 V, and the extracted core loads vbt. A buffer on the bias block follows 1.65 V beside it. The saturation voltages (VDSsat) and gate-source voltages (VGS, magnitudes) are the devices' own at that operating point.

| node | floor | ceiling |
|---|---|---|
| diode-side input (vref of G1, GQ and G3, n2 of G2) | VK + VDSsat(pair) - VGS(pair) | vdd - VDSsat(tail) - VGS(pair) |
| output-side input (vin of G1, n1 of G3 and GQ, vref of G2) | 1.65 V + VDSsat(pair) - VGS(pair) | vdd - VDSsat(tail) - VGS(pair) |
| output (n1, n2) | where the top segment of the output stack leaves saturation | 1.65 V + VGS(pair) - VDSsat(pair) |

vref feeds both sides, so its range is the overlap of the two. Datasheet run, ranges in V, margin from a 60 mVpp signal at 1.65 V to the nearest end:

| point | vdd (V) | code | VK (V) | vin and n1 as inputs | vref | n2 as input | n1 and n2 as outputs | buffer input | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3.30 | 0 | 1.353 | 0.97 to 2.39 | 0.97 to 2.39 | 0.67 to 2.39 | 0.57 to 2.33 | 0.22 to 2.34 | 650 (outputs) |
| tt -40 C | 3.30 | 15 | 1.787 | 0.93 to 2.27 | 1.06 to 2.27 | 1.06 to 2.27 | 0.88 to 2.37 | 0.22 to 2.34 | 557 (vref) |
| tt 27 C | 3.30 | 0 | 1.382 | 1.07 to 2.44 | 1.07 to 2.44 | 0.80 to 2.44 | 0.64 to 2.23 | 0.28 to 2.37 | 555 (outputs) |
| tt 27 C | 3.30 | 15 | 1.899 | 1.01 to 2.30 | 1.26 to 2.30 | 1.26 to 2.30 | 1.01 to 2.29 | 0.28 to 2.37 | 360 (vref) |
| tt 85 C | 3.30 | 0 | 1.416 | 1.16 to 2.49 | 1.16 to 2.49 | 0.92 to 2.49 | 0.71 to 2.14 | 0.35 to 2.41 | 461 (outputs) |
| tt 85 C | 3.30 | 15 | 2.012 | 1.09 to 2.33 | 1.46 to 2.33 | 1.46 to 2.33 | 1.14 to 2.21 | 0.35 to 2.41 | 164 (vref) |
| slow -40 C | 3.00 | 0 | 1.414 | 0.92 to 2.04 | 0.92 to 2.04 | 0.68 to 2.04 | 0.58 to 2.38 | 0.22 to 1.98 | 305 (buffer input) |
| slow -40 C | 3.00 | 15 | 1.861 | 0.87 to 1.92 | 1.09 to 1.92 | 1.09 to 1.92 | 0.90 to 2.43 | 0.22 to 1.98 | 238 (vin and n1) |
| slow 27 C | 3.00 | 0 | 1.444 | 1.02 to 2.09 | 1.02 to 2.09 | 0.81 to 2.09 | 0.65 to 2.28 | 0.28 to 2.02 | 341 (buffer input) |
| slow 27 C | 3.00 | 15 | 1.978 | 0.96 to 1.95 | 1.29 to 1.95 | 1.29 to 1.95 | 1.04 to 2.34 | 0.28 to 2.02 | 266 (vin and n1) |
| slow 85 C | 3.00 | 0 | 1.479 | 1.11 to 2.14 | 1.11 to 2.14 | 0.94 to 2.14 | 0.72 to 2.19 | 0.35 to 2.06 | 383 (buffer input) |
| slow 85 C | 3.00 | 15 | 2.095 | 1.04 to 1.98 | 1.49 to 1.98 | 1.49 to 1.98 | 1.17 to 2.26 | 0.35 to 2.06 | 131 (vref) |
| fast -40 C | 3.60 | 0 | 1.290 | 1.02 to 2.74 | 1.02 to 2.74 | 0.66 to 2.74 | 0.56 to 2.28 | 0.22 to 2.69 | 599 (outputs) |
| fast -40 C | 3.60 | 15 | 1.709 | 0.98 to 2.63 | 1.04 to 2.63 | 1.04 to 2.63 | 0.87 to 2.32 | 0.22 to 2.69 | 583 (vref) |
| fast 27 C | 3.60 | 0 | 1.317 | 1.12 to 2.79 | 1.12 to 2.79 | 0.78 to 2.79 | 0.63 to 2.18 | 0.28 to 2.73 | 505 (outputs) |
| fast 27 C | 3.60 | 15 | 1.816 | 1.06 to 2.65 | 1.23 to 2.65 | 1.23 to 2.65 | 0.99 to 2.24 | 0.28 to 2.73 | 392 (vref) |
| fast 85 C | 3.60 | 0 | 1.349 | 1.21 to 2.84 | 1.21 to 2.84 | 0.91 to 2.84 | 0.70 to 2.09 | 0.35 to 2.77 | 412 (outputs) |
| fast 85 C | 3.60 | 15 | 1.924 | 1.14 to 2.69 | 1.42 to 2.69 | 1.42 to 2.69 | 1.12 to 2.16 | 0.35 to 2.77 | 202 (vref) |

- The tightest point is the diode-side input at slow, 85 C and code 15. VK is 2.095 V there, so the floor of vref and n2 is 1.49 V, 131 mV below the bottom of the signal. The trim picks code 13 at that point, where the floor is lower still.
- At slow and -40 C the ceilings fall to 1.92 V for the cell inputs and 1.98 V for the buffer input, which still leaves 238 mV.
- The output range never limits.

## f0 against temperature and supply

![f0 at code 6 against temperature and supply](f0_drift.png)

At a fixed code, with the constant 1 uA iref of the benches, f0 follows the pairs' gm, which is close to weak inversion. Datasheet run, tt at code 6 (the code that typical trims to at 27 C):

| temperature | f0 | against 27 C | best code | iref to hold f0, against 27 C |
|---|---|---|---|---|
| -40 C | 235.4 kHz | +19.3% | 3 | 0.766 |
| 0 C | 211.4 kHz | +7.2% | 5 | 0.903 |
| 27 C | 197.3 kHz | 0 | 6 | 1.000 |
| 55 C | 184.2 kHz | -6.6% | 8 | 1.103 |
| 85 C | 171.8 kHz | -12.9% | 9 | 1.218 |

Over the supply at tt and 27 C f0 moves from 196.3 kHz (3.0 V) to 198.2 kHz (3.6 V), less than 0.5% either way, and the best code stays 6.

A part trimmed once at 27 C therefore runs 19% fast at -40 C and 13% slow at 85 C, outside 190 to 210 kHz. To hold f0, iref must rise with temperature as (f0(27 C)/f0(T))^(1/n), where n is the slope of log f0 against log tail current over the 16 codes (0.662 at -40 C to 0.703 at 85 C). The iref this needs is within 2.1% of a current proportional to absolute temperature, which would leave f0 within about +0.9 to -1.4%. That last estimate rests on the exponent and was not simulated. Otherwise the trim code must follow temperature, as the best codes above show.

The trim bench's operating point fails at tt and 0 C at 14 of its 16 codes (gmin and source stepping both stall), and it voids that run as it must. A transient from the supply ramp starts normally there (the function bench at tt and 0 C gave a start-up figure of -0.0013 mV at code 7), so the temperature runs above use a copy of the trim deck with a .nodeset of n1, n2 and vout at 1.65 V (benches/drift.sp). At -40, 27, 55 and 85 C it picks the same codes as the trim bench.

## Error budget

### Systematic offset by source

Each cell pushes go (VK - 1.65 V) into its output node. Referred to the output, G1, G2 and GQ each give -e/A and G3 gives +e/A, with e = VK - 1.65 V and A the cell's gain, so G3 cancels GQ and the cells leave -(e1 + e2)/A. The buffer adds its own vout - n2. Datasheet run, at the code that the trim picks, output offset in mV (e from each cell's diode node in the extracted core, A from the schematic cell at the same point and code):

| point | code | e (mV) | A | G1 | G2 | GQ | G3 | buffer | sum | operating point |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 3 | -188 | 3067 | +0.061 | +0.061 | +0.061 | -0.061 | -0.033 | +0.089 | +0.088 |
| tt 27 C | 6 | -28 | 2367 | +0.012 | +0.012 | +0.012 | -0.012 | -0.012 | +0.011 | +0.011 |
| tt 85 C | 9 | +157 | 1836 | -0.085 | -0.086 | -0.086 | +0.086 | +0.005 | -0.166 | -0.173 |
| slow -40 C | 5 | -58 | 3005 | +0.019 | +0.019 | +0.019 | -0.019 | -0.032 | +0.006 | +0.006 |
| slow 27 C | 9 | +145 | 2278 | -0.064 | -0.064 | -0.064 | +0.064 | -0.012 | -0.139 | -0.142 |
| slow 85 C | 13 | +378 | 1679 | -0.225 | -0.226 | -0.225 | +0.225 | +0.005 | -0.445 | -0.494 |
| fast -40 C | 1 | -323 | 3124 | +0.103 | +0.104 | +0.103 | -0.103 | -0.034 | +0.173 | +0.170 |
| fast 27 C | 4 | -171 | 2395 | +0.071 | +0.071 | +0.071 | -0.071 | -0.012 | +0.130 | +0.126 |
| fast 85 C | 6 | -34 | 1902 | +0.018 | +0.018 | +0.018 | -0.018 | +0.006 | +0.042 | +0.042 |

- The diode nodes of G3 and GQ agree within 1 uV at every point, so their residuals cancel to below 1 nV at the output.
- The sum agrees with the operating point within 7 uV at eight points. At slow 85 C, where e is largest, the first-order sum is 10% short of the -0.494 mV that the operating point gives.
- The worst offset, -0.49 mV, is a quarter of the 2 mV limit. The budget assumed e = 0.45 V and A = 650 there, and the drawn cells give e = 0.378 V and A = 1679.

### Offset sigma by device group

Datasheet run, tt, 27 C, code 7, 30 samples with seeds 1 to 30, with only one group's devices mismatched in each run (the kit's mm_ok switched off on the others, in copies of the netlists under build/).

| group | sigma, core extracted | sigma, core schematic |
|---|---|---|
| input pairs | 0.81 mV | 0.67 mV |
| mirrors | 1.07 mV | 0.96 mV |
| tails | 0.002 mV | 0.002 mV |
| bias block | 0.005 mV | 0.005 mV |
| buffer | 1.48 mV | 1.34 mV |
| root-sum-square of the groups | 1.99 mV | 1.78 mV |
| every device at once | 2.06 mV | 1.42 mV |

The buffer is the largest group, as the budget expected (1.5 mV), and the four cells together give 1.34 mV. The tails and the bias block move every cell alike, so they hardly reach the offset. A device with its mismatch off takes no random draw, so the others draw different values than in the run with every device, and each group's sigma is an estimate from its own 30 samples. The sum of squares therefore differs from the run with every device, most for the schematic core (1.78 against 1.42 mV).

### f0 over the corners before and after trim

Datasheet run, trim bench at the nine points.

| | lowest | highest | highest against lowest | worst against 200 kHz |
|---|---|---|---|---|
| before trim (code 6) | 150.9 kHz (slow 85 C) | 271.0 kHz (fast -40 C) | 1.80 | +35.5% |
| after trim | 196.3 kHz (slow -40 C) | 203.9 kHz (fast 27 C) | 1.04 | +1.9% |

Against typical at 27 C the untrimmed spread is 1.37 up and 0.76 down. The trim brings every point within 1.9% of 200 kHz, inside the 3.8% that its widest step allows.
