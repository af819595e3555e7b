# Rasbiq

Rasbiq is a second-order Butterworth gm-C anti-alias low-pass filter on IHP SG13G2, with a 200 kHz corner and a low untrimmed output offset. It sits between the resistive-bridge sensor buffer and the SAR ADC of a sensor-interface chip, runs from 3.0 to 3.6 V over -40 to 85 C, and uses only sg13_hv devices, cap_cmim capacitors and rppd resistors. A fourth-order variant, rasbiq4, has the same pins, blocks and corner and puts a second section in cascade, for about 70 dB of rejection at 1.02 MHz, where a 1 MS/s ADC folds a tone onto 20 kHz, against about 30 dB for rasbiq.

```
 vin ---->[G1]---+
                 |
        +--[GQ]--+ n1 (C1)
        |        |
        +--------+---->[G3]---+--- n2 (C2) --->[buffer]---> vout ---> ADC switch, 2 pF
                 ^            |
                 +----[G2]<---+
 vref (1.65 V) -----> the other input of every cell
 iref, trim[3:0], pd --->[bias]---> tails of G1, G2, GQ and G3; bias of the buffer
```

Four identical transconductors (a PMOS pair on an NMOS mirror load) form a two-integrator loop. Each mirror is sized so that its diode node rests at 1.65 V at typical, where the loop holds every integrator output, so a cell has no systematic offset there. G3 and GQ face the same way, so their residuals cancel at n1 and only G1 and G2 reach the output. G1's and G2's pairs sit on a quiet n-well held near vdd, whose body effect widens the DC input range without carrying the supply into the band. A 4-bit trim of the tail current sets the corner at each process corner. A two-stage Miller buffer drives the ADC's sampling switch. The pin pd powers the IP down to a fraction of a nanoampere, and it wakes in about 10 us.

![Trim bench at typical](doc/response_tt.png)

```
 rasbiq4
 vin --->[section A]--- n2a --->[section B]--- n2 --->[buffer]---> vout ---> ADC switch, 2 pF
          Q 0.541                Q 1.307
          C1 3 units             C1 7 units
          C2 14 units            C2 7 units
 iref, trim[3:0], pd --->[bias]---> the eight tails of both sections; bias of the buffer
```

Each section of rasbiq4 is the core's wiring with its own capacitor array (cells/section_a.spice and cells/section_b.spice, drawn by layout/core.py from their unit maps). One bias block and one trim code drive all eight tails, so one gm sets both f0, and the two ratios were found by simulation, because the mirror pole raises Q most in the high-Q section.

![rasbiq4 trim bench at typical](doc/response_rasbiq4_tt.png)

## Results

All figures come from the clean-clone run of .ci/run on 2026-12-26 (commit 376a1f7), which runs `signoff run` on signoff/rasbiq.toml, signoff/rasbiq4.toml and the three block configurations at once. rasbiq ended SIGNOFF PASS, and rasbiq4 SIGNOFF OPEN, with every locked row met and three project rows on the pending list. Every block is drawn, and every row simulates the netlists extracted from their GDS, with the capacitance of their wiring. Only the top level's wiring between the blocks is still an estimate (cells/wire_loads.spice, the wire loads that the benches add beside the top cell). The corners are the three locked ones: tt (3.3 V, 27 C), slow (ss, 3.0 V, wcs, -40 C) and fast (ff, 3.6 V, bcs, 85 C), each also at -40, 27 and 85 C where the row asks. A cell gives the worst figure, the range over the row's points and where the worst lies.

| locked row | limit | rasbiq | rasbiq4 |
|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 194.9 kHz (194.9 to 203.0), tt -40 C | 194.2 kHz (194.2 to 202.0), fast 27 C |
| dc_gain | -0.5 to 0.5 dB | -0.0051 dB (-0.0051 to -0.0028), fast code 15 | -0.010 dB (-0.010 to -0.0055), fast code 15 |
| offset | -2 to 2 mV | -0.44 mV (-0.44 to 0.15), slow 85 C | -0.80 mV (-0.80 to 0.34), slow 85 C |
| offset_sigma | at most 3 mV | 1.59 mV, tt, sigma of 30 samples | 2.32 mV, tt, sigma of 30 samples |
| thd | at most -35 dBc | -52.3 dBc (-66.6 to -52.3), slow code 0 | -47.0 dBc (-61.6 to -47.0), slow code 0 |
| phase_margin | at least 55 deg | 59.2 deg (59.2 to 94.1), fast switch closed | 59.7 deg (59.7 to 94.1), fast switch closed |
| power | at most 150 uW | 90.1 uW, tt code 15 | 120.2 uW, tt code 15 |
| function_typical | -0.2 to 0.2 dB | -0.010 dB, tt | -0.0082 dB, tt |
| function | -0.5 to 0.5 dB | -0.030 dB (-0.030 to -0.0052), slow code 0 | -0.027 dB (-0.027 to -0.0017), slow code 0 |
| startup | -10 to 10 mV | 0.21 mV (-0.0030 to 0.21), fast | 0.33 mV (0.16 to 0.33), fast |
| model_agreement | -3 to 3 % | 1.22 % (-1.22 to 1.22), slow | 1.30 % (-1.13 to 1.30), slow |
| noise (stretch) | at most 150 uVrms | 70.4 uVrms (51.1 to 70.4), fast | 110.4 uVrms (79.8 to 110.4), fast |
| psrr (stretch) | at least 40 dB | 70.3 dB (70.3 to 71.3), fast | 61.1 dB (61.1 to 62.3), fast |

rasbiq4 meets every locked row. Its offset is the two sections' residuals and the buffer's, -0.41 mV from each section at slow 85 C (see the datasheet's rasbiq4 section), and its offset sigma of 2.32 mV holds the two sections' mismatch beside the buffer's. The second section's four tails add 9.1 uA at code 15, 30 uW at tt.

Against the sign-off run of 2026-12-25, rasbiq's figures moved only where its benches did. The whole-chain transients now run at reltol 1e-3 and a 50 ns step limit, which moved THD by at most 0.2 dB. The decks now also define rasbiq4, and that changed ngspice's seeded mismatch draws: sample 1 of the dc bench at tt reads +5.39 mV with the new deck and -0.91 mV with the old one on the same netlists (scratch runs). So offset_sigma reads 1.59 mV against 1.26 mV, with that one sample at +5.4 mV, and dc_gain_samples +0.083 dB against +0.132 dB. With 30 samples a sigma is known to about 13%. The note Held clock edges set the time step (doc/failures) gives the bench changes that brought CI back under 15 minutes with both variants.

The project adds its own rows to the locked ones. They hold the design review's covering tests, the Butterworth shape of each variant, the alias rejection of rasbiq4, the input range, the supply rejection in the band and at 1 MHz, the quiet well's leakage, power-down and each drawn block alone. Rows marked missed stand on the pending list.

| project row | limit | rasbiq | rasbiq4 |
|---|---|---|---|
| operating_point | at most 50 mV | 0.50 mV (0.16 to 0.50), slow 85 C | 1.02 mV (0.27 to 1.02), slow 85 C |
| operating_point_typical | at most 50 mV | 0.22 mV, tt 27 C | (not a row) |
| butterworth_shape | -0.56 to 0.04 dB | -0.42 dB (-0.42 to -0.29), slow -40 C | (not a row) |
| shape_150k | -0.76 to -0.06 dB | (not a row) | 0.044 dB (-0.64 to 0.044), fast 85 C **missed** |
| shape_150k_typical | -0.76 to -0.06 dB | (not a row) | -0.34 dB, tt 27 C |
| shape_peaking | at most 0.5 dB | (not a row) | 0.25 dB (0 to 0.25), fast 85 C |
| alias_rejection | at least 50 dB | (not a row) | 70.4 dB (70.4 to 75.7), slow -40 C |
| corner_frequency_margin | 193.8 to 205.9 kHz | 194.9 kHz (194.9 to 203.0), tt -40 C | 194.2 kHz (194.2 to 202.0), fast 27 C |
| trim_code_inside | codes 1 to 14 | code 14 (1 to 14), slow 85 C | code 1 (1 to 13), fast -40 C |
| offset_schematic | -1.5 to 1.5 mV | -0.44 mV (-0.44 to 0.15), slow 85 C | (not a row) |
| peaking | at most 0.2 dB | 0 dB, tt 27 C | (not a row) |
| cell_gain | at least 650 | 1739 (1739 to 2754), slow 85 C | (not a row) |
| gain_margin | at least 10 dB | 14.7 dB (14.7 to 34.6), slow switch open | 14.8 dB (14.8 to 34.6), slow switch open |
| dc_gain_samples | -0.5 to 0.5 dB | 0.083 dB (-0.081 to 0.083), tt -40 C sample 1 | -0.16 dB (-0.16 to 0.12), tt -40 C sample 13 |
| dc_gain_samples_typical | -0.5 to 0.5 dB | 0.077 dB (-0.073 to 0.077), tt sample 1 | -0.15 dB (-0.15 to 0.10), tt sample 13 |
| model_shape | -0.56 to 0.04 dB | -0.37 dB (-0.37 to -0.29), slow | -0.027 dB (-0.50 to -0.027), fast **missed** |
| range_low | at most 1.55 V | 1.547 V (1.280 to 1.547), slow 85 C | 1.542 V (1.291 to 1.542), slow 85 C |
| range_high | at least 1.75 V | 1.781 V (1.781 to 1.879), slow 85 C | 1.777 V (1.777 to 1.842), slow 85 C |
| well_sag | at most 10 mV | 2.28 mV (1.47 to 2.28), fast 85 C, 60 pA | 2.28 mV (1.51 to 2.28), fast 85 C, 60 pA |
| range_low_leak | at most 1.55 V | 1.547 V (1.280 to 1.547), slow 85 C, 60 pA | 1.542 V (1.291 to 1.542), slow 85 C, 60 pA |
| range_high_leak | at least 1.75 V | 1.781 V (1.781 to 1.879), slow 85 C, 60 pA | 1.777 V (1.777 to 1.838), slow 85 C, 60 pA |
| psrr_band | at least 50 dB | 51.2 dB (51.2 to 55.6), fast 85 C | 39.1 dB (39.1 to 43.1), fast 85 C **missed** |
| psrr_1mhz | at least 40 dB | 45.2 dB (45.2 to 45.6), slow | 42.4 dB (42.4 to 43.5), slow |
| pd_current | at most 20 nA | 0.31 nA (0.075 to 0.31), fast 85 C | 0.47 nA (0.14 to 0.47), fast 85 C |
| wakeup | at most 20 us | 10.7 us (8.86 to 10.7), slow -40 C | 15.2 us (12.2 to 15.2), slow 27 C |
| wakeup_floor | at most 20 us | 9.55 us, slow 85 C, input at 1.55 V | 12.8 us, slow 85 C, input at 1.55 V |
| pd_vout_leak | at most 1 nA | 0.34 nA (0.16 to 0.34), fast 85 C | 0.34 nA (0.16 to 0.34), fast 85 C |
| pd_toggle_gain | -0.05 to 0.05 dB | -0.0033 dB (-0.0033 to -0.0031), slow | -0.0094 dB (-0.0094 to -0.0092), slow |
| pd_toggle_thd | -3 to 3 dB | 0.79 dB (0.19 to 0.79), fast | 1.25 dB (0.47 to 1.25), fast |
| startup_cold | -10 to 10 mV | (not a row) | -0.16 mV, fast -40 C, code 1 |
| core_offset, section_a_offset, section_b_offset (each core alone, tails at code 15; signoff/core.toml) | -2 to 2 mV | -0.52 mV, slow 85 C | -0.52 mV each, slow 85 C |
| tail_current_steps (bias alone, codes 6 and 15 against code 0; signoff/bias.toml) | at most 3 % | 0.18 %, slow 85 C | the same block |
| buffer_phase_margin (buffer alone into the ADC load, locked; signoff/buffer.toml) | at least 55 deg | 58.1 deg, fast, switch closed | the same block |

rasbiq4's shape misses at one point. Its gain at 150 kHz spreads from -0.64 dB at slow -40 C to +0.044 dB at fast 85 C, 0.68 dB against a window of 0.70 dB, and the whole units of the sections' capacitor arrays leave no ratio that centres it (note Section ratios in whole units). The model follows the transistors, so model_shape misses at fast too. Its supply rejection in the band is 39 to 43 dB, worst at 200 kHz, because section B's resonance at Q 1.31 carries the ripple that it takes in on its own n1 (note Supply rejection of the fourth-order variant). The stretch row dc_gain_sigma reads 0.071 dB against our 0.06 dB aim, as the two sections' tails add their mismatch.

The trim picks codes 3, 7 and 10 at tt (-40, 27 and 85 C), 6, 10 and 14 at slow and 1, 4 and 6 at fast for rasbiq, and 3, 6 and 9, 5, 9 and 13, and 1, 3 and 6 for rasbiq4, whose bias block drives all eight tails. Rejection at 1.02 MHz is 70.4 to 75.7 dB for rasbiq4, against about 30 dB for rasbiq. The planted faults, each caught in its configuration:

- a trim bench that loses its convergence aids and falls back to a transient operating point, caught by operating_point_typical (rasbiq);
- three C2 units wired to n1 in both the schematic and the core's unit map, caught by peaking at tt (rasbiq);
- the two capacitor groups wired to each other's node, again in both, caught in the model by model_shape (rasbiq);
- G2's and GQ's pair wells swapped, in both, so G2 loses the body effect that holds the floor of the range, caught by range_low_leak (rasbiq);
- section B built with section A's capacitors, in its schematic and unit map, caught by shape_150k_typical (rasbiq4), where the trim runs out of codes and the gain at 150 kHz falls to -3.3 dB;
- a mirror gate line drawn one segment short, caught by LVS (core), and a bit 1 unit of the trim array drawn onto bit 0's line, caught by LVS (bias).

The crossings of the ranges that the locked corners leave out (ss at 3.6 V, ff at 3.0 V, and passives against transistors) were run with `make crossings` on rasbiq with all three blocks extracted, before rasbiq4, and every row was met, the closest psrr_band at 50.36 dB for slow transistors with fast passives at 85 C; the note Crossings of the ranges (doc/) records them. They have not been run for rasbiq4. What is not built yet stands in signoff/pending.

## The drawn core

![The drawn core](doc/core_layout.png)

layout/core.py draws the flat cell `core` with the kit's PCells, 132.32 um by 220.6 um (29,190 um2). From the bottom up:

- the 16 MIM units in a 4 by 4 array, C1 (four units) in the centre and C2 (twelve) around it, top plates to the nodes and bottom plates to vss;
- four bands, one a transconductor, each an input pair drawn as dummy AABBBBAA dummy (four 7.5 um fingers a side, the row ending in the tail diffusion, dummies wholly on the tail) in its own n-well over its mirror. The n-wells of G1 and G2 are on the quiet well net, and those of GQ and G3 are tied to their own tail through both dummies' outer strips. The mirror row holds a dummy on vss at each end and the two four-segment stacks in the order 4d 3c 3b 4a 3a 4b 4c 3d, so each stack level's diode and output segments sit mirrored about the row's centre, between substrate ties;
- the four power-down hold switches (n1 and n2 to vref) beside the lowest band, under the n1 and n2 columns;
- the eight tail halves in one common-centroid array G1 G2 GQ G3 G3 GQ G2 G1 between two dummies on vdd, in an n-well at vdd, on top;
- at the right end of the tail array, the quiet well's bias: the six 10 um PMOS segments on vbt in one column, in an n-well of their own on vdd, with the well reset switch beside the column's well end and the power-up catch above the switch. pdb reaches the switch on Metal5 between the tail columns, off the pair wells;
- over band G1's left end and the tail array's left dummy, the well's 1.5 pF MIM. G1's and G2's wells meet it through a spine on the left side, away from n1 and n2, and the filter's well end drops onto G1's well tie.

n1 and n2 leave the array away from vin; the extraction still finds 3.0 fF from vin to n1, which with a gm near 8 uS puts a feedforward zero near 400 MHz, far above the band. `signoff run signoff/core.toml` finds no DRC violation, matches 77 devices and 8 ports in LVS and extracts 958.2 fF of wiring. layout/rules.py, our own measure of LU.b and the spacing beside wide lines, runs on the drawn GDS in `make test`. `make layout` writes the GDS to build/; it is never committed.

### The section cores

![Section A](doc/section_a_layout.png) ![Section B](doc/section_b_layout.png)

The same script draws the two section cores of rasbiq4, `section_a` and `section_b`, and only their capacitor arrays differ from the core's. Each build rule in the Makefile gives its unit map, rows from the top with 1 for a C1 unit, 2 for C2 and d for a dummy, and the cell takes the name of the output file. Neighbouring units of one net are joined by TopMetal1 links through the gaps, n1 leaves from its top unit in the third column up the gap beside it, and n2 leaves the fourth column to the right. A link that n1's exit would cross is left out, and the script refuses a map whose C1 or C2 units do not hang together. Each group of dummies has its top plates tied down to the vss sheet, so LVS drops them.

| cell | map | size | LVS | wiring |
|---|---|---|---|---|
| core | 2222/2112/2112/2222 | 132.32 um by 220.6 um (29,190 um2) | 77 devices | 958.2 fF |
| section_a | 2222/2d12/2112/2dd2/2222 | 132.32 um by 249.8 um (33,054 um2) | 78 devices | 968.1 fF |
| section_b | dd12/1112/1112/2222 | 132.32 um by 220.6 um (29,190 um2) | 75 devices | 937.2 fF |

Section A holds C2's fourteen units in the outer ring of five rows and C1's three as an L beside the centre, with three dummies. In section B, C1 takes the middle two rows but for their last unit and one more in the top row, and C2 the fourth column and the bottom row. Of all four-by-four maps with seven units of each net joined, none puts the two centroids nearer the centre by the sum of their squared distances. signoff/core.toml signs off all three cores, and the core bench picks one with its parameter core_cell.

## The drawn bias

![The drawn bias](doc/bias_layout.png)

layout/bias.py draws the flat cell `bias`, 123.66 um by 47.9 um (5,923 um2). From the bottom up:

- the trim array, a 5 by 7 grid in common centroid with bit 0 at its centre: the input mirror's 12 fingers, the 8 fixed units and the 15 binary units, each 10 um long, with a dummy at each row end and substrate ties between the rows. The mirror keeps its 1 um fingers and the units their 1.13 um, so the fingers share length, pitch and surroundings but not width;
- beside the array, the vbb copy (XMB) in a column of its own with a dummy at each end. It sets only the buffer's bias, so it stays out of the array;
- the switch row, each trim switch under its own cascode, with the power-down NMOS;
- the seven cascodes in one row on a shared gate line;
- on top, one n-well on vdd holding the tail reference (two 6 um by 6 um halves between two dummies, drawn as the core's tails), the buffer's diode and the power-down PMOS.

`signoff run signoff/bias.toml` finds no DRC violation, matches 47 devices and 11 ports in LVS, and extracts 351.9 fF of wiring. Its row holds the tail-bias current at codes 6 and 15 within 0.18% of (8 + code)/8 times code 0's, against 3%.

## The drawn buffer

![The drawn buffer](doc/buffer_layout.png)

layout/buffer.py draws the flat cell `buffer`, 108.0 um by 58.62 um (6,331 um2). From the bottom up:

- the five rppd resistors with their EXTBlock marker: Rz's two halves end to end, and the mirror's degeneration resistors side by side in the same orientation;
- the NMOS row, the mirror as dummy A B B A dummy with the second stage and the power-down switch beside it;
- the input pair in one 18-finger row in its own n-well on the tail, two-finger units A B B A A B B A between a tail dummy at each end;
- the 14 PMOS bias units (4 tail, 10 load) in one 16-finger row with a dummy at each end, in an n-well on vdd that also holds the bias filter's resistor;
- XCF (4 pF to vdd) over the left part and Cc at the bottom right.

`signoff run signoff/buffer.toml` finds no DRC violation, passes LVS and extracts 398.2 fF, of which about 144 fF sits on the resistor bodies' own nets, which Magic ties to ground through 1e15 Ohm. The buffer alone keeps 58.1 degrees of phase margin into the ADC load at fast with the switch closed.

## The model

model/rasbiq.sv is a real-number model of the filter in SystemVerilog. It steps the two node equations every 1 ns (2 ns in the response runner), C1 dv1/dt = i1 + iQ + i2 and C2 dv2/dt = i3, with each cell's current gm vl tanh((v+ - v- + vos)/vl) + go (vk - vout_cell) passed through one pole-zero pair for its mirror, and vout = v2 + vos_buffer. For rasbiq4 it steps two such sections in cascade, the second driven by the first one's n2, and vout is the second one's v2 + vos_buffer. It reads one parameter set per corner and code, and vout is NaN wherever that set does not apply (another code, vdd off by more than 10 mV, iref off by more than 1%). A set for rasbiq gives the section keys bare (gm, vl, go, vk, pole_hz, c1, c2, vos_g1, vos_g2, vos_gq, vos_g3). A set for rasbiq4 gives each of them twice, with _a for section A on vin and _b for section B on the buffer, and a bare section key has no place in it. code, vdd, iref and vos_buffer are shared.

The model bench (benches/model.py, the command bench `model`) writes that set from the blocks at its corner. It takes the top from the sections parameter of its configuration's header, as the decks do. On the whole IP it runs the trim search of the trim bench (benches/trim_search.ctl, a bisection of four or five codes) and runs the picked code again on its own finer sweep. At that code it holds every n1 and n2 at their operating points and reads each node's total capacitance at 200 kHz. It runs one schematic transconductor on the bias block, loaded with the drawn wiring of G3 as read from the extracted netlist (for rasbiq4 one run a section, or one for both when their wiring is the same), for gm and the mirror pole (matched to the cell's complex transconductance at 200 kHz), go, vk and vl. It then runs the model and prints its -3 dB point against the transistors' own.

| corner | code | transistors | model | f3db_err_pct | model gain at 100 kHz | transistors' gain at 100 kHz |
|---|---|---|---|---|---|---|
| tt, 27 C | 7 | 203.13 kHz | 203.45 kHz | +0.16 % | -0.313 dB | -0.343 dB |
| slow, -40 C | 6 | 200.37 kHz | 202.82 kHz | +1.22 % | -0.370 dB | -0.421 dB |
| fast, 85 C | 6 | 197.58 kHz | 195.17 kHz | -1.22 % | -0.289 dB | -0.286 dB |

For rasbiq4, on the extracted bias, sections and buffer, the model bench of the sign-off in the clean-clone .ci/run of 2026-12-26 gives the figures below. The shape row there is model_shape on the gain at 150 kHz.

| corner | code | transistors | model | f3db_err_pct | model gain at 150 kHz | transistors' gain at 150 kHz |
|---|---|---|---|---|---|---|
| tt, 27 C | 6 | 199.15 kHz | 199.58 kHz | +0.22 % | -0.289 dB | -0.344 dB |
| slow, -40 C | 5 | 196.08 kHz | 198.63 kHz | +1.30 % | -0.501 dB | -0.639 dB |
| fast, 85 C | 6 | 202.14 kHz | 199.85 kHz | -1.13 % | -0.027 dB | +0.045 dB |

Like the transistors, the model reads above the -0.06 dB top of the shape window at fast, so model_shape stands on the pending list with shape_150k.

The one-cell run is G3, whose well is on its own source, and the model gives its parameters to all four cells. G1 and G2 sit on the quiet well. In a scratch run of the model bench with the one cell's well on vdd instead, as G1's and G2's are, gm moved by -0.3 to +1.9% and the agreement read +0.89 to +1.07 %. Neither kind of cell alone describes the four, so the agreement is looser than it was with four like cells (+0.33 to +0.49 %). A parameter set for each kind of cell is the fix, and it is not built yet.

These come from the model bench in `signoff run signoff/rasbiq.toml` of 2026-12-25, with the transistors on the extracted bias, core and buffer. `make test` runs the model's self-checking testbench (model/testbench.sv) under Icarus Verilog, on parameter sets whose answers are known, and checks that a garbled or missing set stops it. The THD sweeps, the steps and the dynamic range run on the model with `make model-parameters records`, and once on the transistors with `make records-transistors`. The note Records of the filter (doc/) keeps both. In the records of 2026-12-25 on the design with the quiet well (tt, code 7, extracted core against the model) the model carries the third harmonic within 1.3 dB and the 1% THD amplitude within 1%, but it has no second harmonic, so it reads THD low below 10 kHz and near 100 kHz.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every row with its run, the DC input range with the THD at its narrowest point, the supply rejection to 10 MHz with the sampling switch closed and open, power-down at the nine points and what a missing reference does, the common-mode range, the tolerance of vref, f0 against temperature with a constant and with a PTAT iref, and the error budget on the extracted IP. `make datasheet-runs` makes its tables and plots. Its section on rasbiq4 gives every row of the variant, the response at the nine trim points with the rejection at 1.02 MHz, the offset by section, and the power and area; `make datasheet4-runs` makes its table and plot from a sign-off run of rasbiq4.

## Using it

The machine must have ngspice 45, Icarus Verilog 13, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`; these come with the project's machine image. Two commands do all the set-up that remains and run:

```
make typical    # the main bench (whole chain, transient, ADC clocked) at tt
make test       # the project's own tests, as .ci/run calls them
```

The main bench of rasbiq4 is `signoff sim signoff/rasbiq4.toml function --corner tt`. The benches are the same for both variants and choose the top by the parameter sections, which each configuration sets in its `[spice]` include (benches/variant_rasbiq.spice or benches/variant_rasbiq4.spice).

`make signoff` runs `signoff run` on every configuration in signoff/, one after another; CI runs the same configurations all at once, beside the tests. `signoff` is a tool that the project needs. It judges the project and builds nothing, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. While designing, `signoff sim signoff/rasbiq.toml BENCH --corner tt` runs one bench at one corner. `make plots` redraws the responses of both variants at tt from trim runs of all 16 codes and the five drawn cells' pictures from their GDS (scripts/plot_layout.py).

## Files

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: bias, transconductor, core, section_a, section_b, buffer and the tops rasbiq and rasbiq4; wire_loads, the estimated top-level wiring that the benches add |
| benches/ | the plain ngspice decks (cell, trim, dc, loop, function, noise, psrr, range, powerdown, pd_toggle, and core, bias and buffer for each drawn block alone), their shared harness, ADC load and trim search (trim_search.ctl, included by the decks that search for the code themselves), and measure.py, which turns each deck's tables into figures; model.py, the model's command bench; the decks of the datasheet and the records |
| model/ | rasbiq.sv, the real-number model; testbench.sv, its self-checking testbench; response.sv, which prints the model's -3 dB point; records.sv, the long records |
| layout/ | core.py, bias.py and buffer.py, the drawings of the three blocks (core.py also draws the two section cores from their unit maps), and rules.py, our own measure of LU.b and the wide-line spacing |
| signoff/ | rasbiq.toml, rasbiq4.toml, core.toml (the core and both section cores), bias.toml and buffer.toml; parts/ip.toml, the blocks, options and benches that both variants include; the locked limits and the pending list |
| crossings/, datasheet/, records/ | configurations for runs outside CI: the crossings, the datasheet's runs (datasheet.toml on rasbiq.toml, datasheet4.toml on rasbiq4.toml) and the transistor records |
| scripts/ | check_devices.py (every sg13_hv device inside the model's fitted range), datasheet.py and records.py (the figures of those runs), and the plot scripts |
| tests/ | tests of every measurement script and of the model, their cases, and the planted faults |
| doc/ | the datasheet, the records, the design review table, the crossing runs, notes on each design failure, plots |
