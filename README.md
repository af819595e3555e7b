# Rasbiq

Rasbiq is a second-order Butterworth gm-C anti-alias low-pass filter on IHP SG13G2, with a 200 kHz corner and a low untrimmed output offset. It sits between the resistive-bridge sensor buffer and the SAR ADC of a sensor-interface chip, runs from 3.0 to 3.6 V over -40 to 85 C, and uses only sg13_hv devices, cap_cmim capacitors and rppd resistors.

```
 vin ---->[G1]---+
                 |
        +--[GQ]--+ n1 (C1)
        |        |
        +--------+---->[G3]---+--- n2 (C2) --->[buffer]---> vout ---> ADC switch, 2 pF
                 ^            |
                 +----[G2]<---+
 vref (1.65 V) -----> the other input of every cell
 iref, trim[3:0] --->[bias]---> tails of G1, G2, GQ and G3; bias of the buffer
```

Four identical transconductors (a PMOS pair on an NMOS mirror load) form a two-integrator loop. Each mirror is sized so that its diode node rests at 1.65 V at typical, where the loop holds every integrator output, so a cell has no systematic offset there. G3 and GQ face the same way, so their residuals cancel at n1 and only G1 and G2 reach the output. A 4-bit trim of the tail current sets the corner at each process corner. A two-stage Miller buffer drives the ADC's sampling switch.

![Trim bench at typical](doc/response_tt.png)

## Results

All figures come from `signoff run signoff/rasbiq.toml` and `signoff run signoff/core.toml` of 2026-12-25, the runs that .ci/run makes on a fresh clone. The core (four transconductors, the tail array and the capacitor array) is drawn and simulated as extracted from its GDS, with the capacitance of its wiring; the bias and the buffer are schematic transistors with estimated wire loads. signoff's own tables label these rows "met on the schematic" because two of the three blocks are schematic, so the column below says which blocks were extracted. The corners are the three locked ones: tt (3.3 V, 27 C), slow (ss, 3.0 V, wcs) and fast (ff, 3.6 V, bcs), each also at -40, 27 and 85 C where the row asks.

| row | limit | worst | where | blocks extracted | status |
|---|---|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 203.9 kHz (range 196.3 to 203.9) | fast 27 C, code 4 | core | met |
| dc_gain | 0 +- 0.5 dB | -0.005 dB | fast, code 0 | core | met |
| offset | +- 2 mV | -0.49 mV | slow 85 C, code 13 | core | met |
| offset_sigma | at most 3 mV | 2.06 mV | tt, 30 samples | core | met |
| thd | at most -35 dBc | -51.4 dBc | slow, code 0 | core | met |
| phase_margin | at least 55 deg | 59.0 deg | fast, switch closed | core | met |
| power | at most 150 uW | 85.2 uW | tt, code 15 | core | met |
| function_typical | 0 +- 0.2 dB | -0.0005 dB | tt | core | met |
| function | 0 +- 0.5 dB | -0.010 dB | slow, code 0 | core | met |
| startup | +- 10 mV | -0.034 mV | slow | core | met |
| model_agreement | +- 3 % | +0.33 % (+0.22 to +0.33) | slow, code 5 | core (the one-cell run carries its drawn wiring) | met, model against transistors |
| noise (stretch) | at most 150 uVrms | 77.1 uVrms | fast | core | met, estimated from .noise |
| psrr (stretch) | at least 40 dB | 96.3 dB | fast | core | met |

The offset sigma rose from 1.42 mV with the schematic core to 2.06 mV with the extracted core over the same 30 seeds. The two netlists hand the random draws to the devices in a different order, and a rerun of the dc deck with seeds 31 to 90 outside signoff gave 1.69 mV and 1.80 mV, so most of that step is the draw (Design review, R5).

The project adds its own rows to the locked ones. They hold the design review's covering tests and the Butterworth shape.

| project row | limit | worst | where | blocks extracted | status |
|---|---|---|---|---|---|
| butterworth_shape (gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.093 dB | fast 27 C | core | met |
| corner_frequency_margin | 193.8 to 205.9 kHz | 203.9 kHz | fast 27 C, code 4 | core | met |
| trim_code_inside | codes 1 to 14 | code 1 at fast -40 C, code 13 at slow 85 C | | core | met |
| offset_schematic | +- 1.5 mV | -0.49 mV | slow 85 C | core | met |
| peaking | at most 0.2 dB | 0.009 dB | tt 27 C | core | met |
| operating_point (worst vout - vin over the 16 codes) | at most 50 mV | 0.64 mV | slow 85 C | core | met |
| cell_gain (one transconductor at code 15) | at least 650 | 1556 | fast 85 C | none, the cell under test is schematic | met |
| gain_margin (buffer loop, switch open and closed) | at least 10 dB | 15.8 dB | slow, switch open | core | met |
| dc_gain_samples (each of the 30 samples) | 0 +- 0.5 dB | +0.119 dB | tt -40 C, sample 29 | core | met |
| dc_gain_sigma (stretch, our aim) | at most 0.06 dB | 0.053 dB | tt -40 C | core | met |
| core_offset (core alone, tails at the top code; signoff/core.toml) | +- 2 mV | -0.64 mV | slow 85 C | core | met |
| model_shape (the model's own gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.059 dB (range -0.220 to -0.059) | fast, code 6 | core, read by the model bench | met, model |

The trim picks codes 3, 6 and 9 at tt (-40, 27 and 85 C), 5, 9 and 13 at slow and 1, 4 and 6 at fast, so the trim unit needed no re-centring after the extraction. Three planted faults are caught in the rasbiq run on the extracted core: a trim bench that loses its convergence aids and falls back to a transient operating point (caught by operating_point), three C2 units wired to n1 in both the schematic and layout/core.py (caught by butterworth_shape, +1.83 to +2.13 dB), and the two capacitor groups wired to each other's node, again in both (caught in the model by model_shape, +4.82 to +5.72 dB at the three corners). The core run catches a mirror gate line drawn one segment short by LVS.

The crossings of the ranges that the locked corners leave out (ss at 3.6 V, ff at 3.0 V, and passives against transistors) were run once with `make crossings`; every row was met, and the note Crossings of the ranges (doc/) records them. What is not built yet stands in signoff/pending.

## The drawn core

![The drawn core](doc/core_layout.png)

layout/core.py draws the flat cell `core` with the kit's PCells, 132.32 um by 221.4 um (29,296 um2). From the bottom up:

- the 15 MIM units in a 4 by 4 array, C1 (four units) in the centre, C2 (eleven) around it and one dummy unit on vss in a corner, top plates to the nodes and bottom plates to vss;
- four bands, one a transconductor, each an input pair drawn as dummy AABBBBAA dummy (four 7.5 um fingers a side, the row ending in the tail diffusion, dummies wholly on the tail) over its mirror, whose two four-segment stacks are interleaved ABBA ABBA between substrate ties;
- the eight tail halves in one common-centroid array G1 G2 GQ G3 G3 GQ G2 G1 in an n-well at vdd.

n1 and n2 leave the array away from vin; the extraction still finds 3.2 fF from vin to n1, which with a gm near 8 uS puts a feedforward zero near 400 MHz, far above the band. `signoff run signoff/core.toml` finds no DRC violation, matches 63 devices and 6 ports in LVS and extracts 811.6 fF of wiring. layout/rules.py, our own measure of LU.b and the spacing beside wide lines, runs on the drawn GDS in `make test`. `make layout` writes the GDS to build/; it is never committed.

## The model

model/rasbiq.sv is a real-number model of the filter in SystemVerilog. It steps the two node equations every 1 ns (2 ns in the response runner), C1 dv1/dt = i1 + iQ + i2 and C2 dv2/dt = i3, with each cell's current gm vl tanh((v+ - v- + vos)/vl) + go (vk - vout_cell) passed through one pole-zero pair for its mirror, and vout = v2 + vos_buffer. It reads one parameter set per corner and code, and vout is NaN wherever that set does not apply (another code, vdd off by more than 10 mV, iref off by more than 1%).

The model bench (benches/model.py, the command bench `model`) writes that set from the blocks at its corner. It runs the whole IP at all 16 codes on the extracted core and keeps the code that the trim would pick. At that code it holds n1 and n2 at their operating points and reads each node's total capacitance at 200 kHz. It runs one schematic transconductor on the bias block, loaded with the drawn wiring of G3 as read from the extracted netlist, for gm and the mirror pole (matched to the cell's complex transconductance at 200 kHz), go, vk and vl. It then runs the model and prints its -3 dB point against the transistors' own.

| corner | code | transistors | model | f3db_err_pct | model gain at 100 kHz | transistors' gain at 100 kHz |
|---|---|---|---|---|---|---|
| tt, 27 C | 6 | 197.37 kHz | 197.90 kHz | +0.27 % | -0.148 dB | -0.193 dB |
| slow, -40 C | 5 | 196.42 kHz | 197.08 kHz | +0.33 % | -0.220 dB | -0.259 dB |
| fast, 85 C | 6 | 197.64 kHz | 198.07 kHz | +0.22 % | -0.059 dB | -0.113 dB |

These come from the model bench in `signoff run signoff/rasbiq.toml` of 2026-12-25, with the transistors on the extracted core and the schematic bias and buffer. `make test` runs the model's self-checking testbench (model/testbench.sv) under Icarus Verilog, on parameter sets whose answers are known, and checks that a garbled or missing set stops it. The THD sweeps, the steps and the dynamic range run on the model with `make model-parameters records`, and once on the transistors with `make records-transistors`. The note Records of the filter (doc/) keeps both. In those records of 2026-12-25 (tt, code 6, extracted core against the model) the model carries the third harmonic within 1 dB and the 1% THD amplitude within 1%, but it has no second harmonic, so it reads THD low below 10 kHz and near 100 kHz.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every row with its run, the common-mode range at the nine points, f0 against temperature and supply at one code, and the error budget. `make datasheet-runs` makes its tables and plots.

## Using it

The machine must have ngspice 45, Icarus Verilog 13, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`; these come with the project's machine image. Two commands do all the set-up that remains and run:

```
make typical    # the main bench (whole chain, transient, ADC clocked) at tt
make test       # the project's own tests, as .ci/run calls them
```

`make signoff` runs `signoff run` on every configuration in signoff/, which is what CI does after the tests. `signoff` is a tool that the project needs. It judges the project and builds nothing, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. While designing, `signoff sim signoff/rasbiq.toml BENCH --corner tt` runs one bench at one corner. `make plots` redraws the response above from the last full run and the core's picture from its GDS (scripts/plot_layout.py).

## Files

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: bias, transconductor, core, buffer and the top rasbiq |
| benches/ | the plain ngspice decks (cell, trim, dc, loop, function, noise, psrr, and core for the drawn core alone), their shared harness and ADC load, and measure.py, which turns each deck's tables into figures; model.py, the model's command bench; the decks of the datasheet and the records |
| model/ | rasbiq.sv, the real-number model; testbench.sv, its self-checking testbench; response.sv, which prints the model's -3 dB point; records.sv, the long records |
| layout/ | core.py, the drawing of the core, and rules.py, our own measure of LU.b and the wide-line spacing |
| signoff/ | rasbiq.toml, core.toml, the locked limits and the pending list |
| crossings/, datasheet/, records/ | configurations that include rasbiq.toml for runs outside CI: the crossings, the datasheet's runs and the transistor records |
| scripts/ | check_devices.py (every sg13_hv device inside the model's fitted range), datasheet.py and records.py (the figures of those runs), and the plot scripts |
| tests/ | tests of every measurement script and of the model, their cases, and the planted faults |
| doc/ | the datasheet, the records, the design review table, the crossing runs, notes on each design failure, plots |
