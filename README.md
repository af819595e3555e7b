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
 iref, trim[3:0], pd --->[bias]---> tails of G1, G2, GQ and G3; bias of the buffer
```

Four identical transconductors (a PMOS pair on an NMOS mirror load) form a two-integrator loop. Each mirror is sized so that its diode node rests at 1.65 V at typical, where the loop holds every integrator output, so a cell has no systematic offset there. G3 and GQ face the same way, so their residuals cancel at n1 and only G1 and G2 reach the output. A 4-bit trim of the tail current sets the corner at each process corner. A two-stage Miller buffer drives the ADC's sampling switch. The pin pd powers the IP down to a fraction of a nanoampere, and it wakes in about 10 us.

![Trim bench at typical](doc/response_tt.png)

## Results

All figures come from `signoff run signoff/rasbiq.toml` and `signoff run signoff/core.toml` of 2026-12-25, the runs that .ci/run makes on a fresh clone. The core (four transconductors, the tail array, the power-down switches, the pair-well filter and the capacitor array) is drawn and simulated as extracted from its GDS, with the capacitance of its wiring; the bias and the buffer are schematic transistors with estimated wire loads. signoff's own tables label these rows "met on the schematic" because two of the three blocks are schematic, so the column below says which blocks were extracted. The corners are the three locked ones: tt (3.3 V, 27 C), slow (ss, 3.0 V, wcs) and fast (ff, 3.6 V, bcs), each also at -40, 27 and 85 C where the row asks.

| row | limit | worst | where | blocks extracted | status |
|---|---|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 195.9 kHz (range 195.9 to 203.8) | tt -40 C, code 3 | core | met |
| dc_gain | 0 +- 0.5 dB | -0.004 dB | fast, code 15 | core | met |
| offset | +- 2 mV | -0.44 mV | slow 85 C, code 14 | core | met |
| offset_sigma | at most 3 mV | 1.46 mV | tt, 30 samples | core | met |
| thd | at most -35 dBc | -52.0 dBc | slow, code 0 | core | met |
| phase_margin | at least 55 deg | 60.5 deg | fast, switch closed | core | met |
| power | at most 150 uW | 89.9 uW | tt, code 15 | core | met |
| function_typical | 0 +- 0.2 dB | +0.0005 dB | tt | core | met |
| function | 0 +- 0.5 dB | -0.011 dB | slow, code 0 | core | met |
| startup | +- 10 mV | -0.095 mV | slow | core | met |
| model_agreement | +- 3 % | +0.49 % (+0.33 to +0.49) | slow, code 6 | core (the one-cell run carries its drawn wiring) | met, model against transistors |
| noise (stretch) | at most 150 uVrms | 69.3 uVrms | fast | core | met, estimated from .noise |
| psrr (stretch) | at least 40 dB | 70.7 dB | fast | core | met |

The offset sigma fell from 2.06 mV to 1.46 mV with the degenerated buffer mirror (Design review, R14). The supply rejection at 1 kHz fell from 96 dB to 71 dB, because the pairs' wells now follow vdd below the filter's corner (note Pair wells on vdd carried the supply).

The project adds its own rows to the locked ones. They hold the design review's covering tests, the Butterworth shape, the input range, the rejection at 1 MHz and power-down.

| project row | limit | worst | where | blocks extracted | status |
|---|---|---|---|---|---|
| butterworth_shape (gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.188 dB (range -0.316 to -0.188) | fast 27 C | core | met |
| corner_frequency_margin | 193.8 to 205.9 kHz | 195.9 kHz | tt -40 C, code 3 | core | met |
| trim_code_inside | codes 1 to 14 | code 1 at fast -40 C, code 14 at slow 85 C | | core | met |
| offset_schematic | +- 1.5 mV | -0.44 mV | slow 85 C | core | met |
| peaking | at most 0.2 dB | 0.005 dB | tt 27 C | core | met |
| operating_point (worst vout - vin over the 16 codes) | at most 50 mV | 0.50 mV | slow 85 C | core | met |
| cell_gain (one transconductor at code 15) | at least 650 | 1739 | slow 85 C | none, the cell under test is schematic | met |
| gain_margin (buffer loop, switch open and closed) | at least 10 dB | 13.8 dB | slow, switch open | core | met |
| dc_gain_samples (each of the 30 samples) | 0 +- 0.5 dB | +0.109 dB | tt -40 C, sample 24 | core | met |
| dc_gain_sigma (stretch, our aim) | at most 0.06 dB | 0.048 dB | tt -40 C | core | met |
| model_shape (the model's own gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.122 dB (range -0.263 to -0.122) | fast, code 6 | core, read by the model bench | met, model |
| range_low (DC input floor, 1 mV window) | at most 1.55 V | 1.547 V | slow 85 C, code 14 | core | met |
| range_high (DC input ceiling, 1 mV window) | at least 1.75 V | 1.782 V | slow 85 C, code 14 | core | met |
| psrr_1mhz (supply rejection at 1 MHz; our aim 50 dB) | at least 40 dB | 46.8 dB | fast | core | met, short of the aim |
| pd_current (from vdd with pd high, reference output included) | at most 20 nA | 0.46 nA | fast 85 C | core | met |
| pd_current_aim (stretch) | at most 5 nA | 0.46 nA | fast 85 C | core | met |
| wakeup (pd falling to vout within 1 mV) | at most 20 us | 10.6 us | slow -40 C, code 6 | core | met |
| pd_vout_leak (vout forced to 0.3 and 3.0 V in power-down) | at most 1 nA | 0.36 nA | fast 85 C | core | met |
| pd_toggle_gain (20 kHz gain after a second wake-up, against never asleep) | 0 +- 0.05 dB | +0.0001 dB | slow | core | met |
| pd_toggle_thd (the same for THD) | 0 +- 3 dB | -0.028 dB | slow | core | met |
| core_offset (core alone, tails at the top code; signoff/core.toml) | +- 2 mV | -0.52 mV | slow 85 C | core | met |

The trim picks codes 3, 7 and 10 at tt (-40, 27 and 85 C), 6, 10 and 14 at slow and 1, 4 and 6 at fast. Three planted faults are caught in the rasbiq run on the extracted core: a trim bench that loses its convergence aids and falls back to a transient operating point (caught by operating_point, 1640 to 1642 mV), three C2 units wired to n1 in both the schematic and layout/core.py (caught by butterworth_shape, +1.48 to +1.77 dB), and the two capacitor groups wired to each other's node, again in both (caught in the model by model_shape, +4.67 to +5.69 dB at the three corners). The core run catches a mirror gate line drawn one segment short by LVS.

The crossings of the ranges that the locked corners leave out (ss at 3.6 V, ff at 3.0 V, and passives against transistors) were run once with `make crossings` on the design before the input range and power-down work; the note Crossings of the ranges (doc/) records them, and they have not been run again since. What is not built yet stands in signoff/pending.

## The drawn core

![The drawn core](doc/core_layout.png)

layout/core.py draws the flat cell `core` with the kit's PCells, 132.32 um by 220.6 um (29,190 um2). From the bottom up:

- the 16 MIM units in a 4 by 4 array, C1 (four units) in the centre and C2 (twelve) around it, top plates to the nodes and bottom plates to vss;
- four bands, one a transconductor, each an input pair drawn as dummy AABBBBAA dummy (four 7.5 um fingers a side, the row ending in the tail diffusion, dummies wholly on the tail) in its own n-well over its mirror. The n-wells of G1 and G2 are on the quiet well net, and those of GQ and G3 are tied to their own tail through both dummies' outer strips. The mirror row holds a dummy on vss at each end and the two four-segment stacks in the order 4d 3c 3b 4a 3a 4b 4c 3d, so each stack level's diode and output segments sit mirrored about the row's centre, between substrate ties;
- the four power-down hold switches (n1 and n2 to vref) beside the lowest band, under the n1 and n2 columns;
- the eight tail halves in one common-centroid array G1 G2 GQ G3 G3 GQ G2 G1 between two dummies on vdd, in an n-well at vdd, on top;
- at the right end of the tail array, the pair-well filter: the six 10 um PMOS segments on vbt in one column, in an n-well of their own on vdd, with the well reset switch beside the column's well end. pdb reaches the switch on Metal5 between the tail columns, off the pair wells;
- over band G1's left end and the tail array's left dummy, the well's 1.5 pF MIM. G1's and G2's wells meet it through a spine on the left side, away from n1 and n2, and the filter's well end drops onto G1's well tie.

n1 and n2 leave the array away from vin; the extraction still finds 3.0 fF from vin to n1, which with a gm near 8 uS puts a feedforward zero near 400 MHz, far above the band. `signoff run signoff/core.toml` finds no DRC violation, matches 76 devices and 8 ports in LVS and extracts 957.7 fF of wiring. layout/rules.py, our own measure of LU.b and the spacing beside wide lines, runs on the drawn GDS in `make test`. `make layout` writes the GDS to build/; it is never committed.

## The model

model/rasbiq.sv is a real-number model of the filter in SystemVerilog. It steps the two node equations every 1 ns (2 ns in the response runner), C1 dv1/dt = i1 + iQ + i2 and C2 dv2/dt = i3, with each cell's current gm vl tanh((v+ - v- + vos)/vl) + go (vk - vout_cell) passed through one pole-zero pair for its mirror, and vout = v2 + vos_buffer. It reads one parameter set per corner and code, and vout is NaN wherever that set does not apply (another code, vdd off by more than 10 mV, iref off by more than 1%).

The model bench (benches/model.py, the command bench `model`) writes that set from the blocks at its corner. It runs the whole IP at all 16 codes on the extracted core and keeps the code that the trim would pick. At that code it holds n1 and n2 at their operating points and reads each node's total capacitance at 200 kHz. It runs one schematic transconductor on the bias block, loaded with the drawn wiring of G3 as read from the extracted netlist, for gm and the mirror pole (matched to the cell's complex transconductance at 200 kHz), go, vk and vl. It then runs the model and prints its -3 dB point against the transistors' own.

| corner | code | transistors | model | f3db_err_pct | model gain at 100 kHz | transistors' gain at 100 kHz |
|---|---|---|---|---|---|---|
| tt, 27 C | 7 | 203.97 kHz | 204.63 kHz | +0.33 % | -0.185 dB | -0.245 dB |
| slow, -40 C | 6 | 201.38 kHz | 202.38 kHz | +0.49 % | -0.263 dB | -0.316 dB |
| fast, 85 C | 6 | 198.23 kHz | 198.96 kHz | +0.37 % | -0.122 dB | -0.199 dB |

These come from the model bench in `signoff run signoff/rasbiq.toml` of 2026-12-25, with the transistors on the extracted core and the schematic bias and buffer. `make test` runs the model's self-checking testbench (model/testbench.sv) under Icarus Verilog, on parameter sets whose answers are known, and checks that a garbled or missing set stops it. The THD sweeps, the steps and the dynamic range run on the model with `make model-parameters records`, and once on the transistors with `make records-transistors`. The note Records of the filter (doc/) keeps both. Those records were taken on 2026-12-25 on the design before the input range and power-down work (commit 584e7a9) and were not run again. In them (tt, code 6, extracted core against the model) the model carries the third harmonic within 1 dB and the 1% THD amplitude within 1%, but it has no second harmonic, so it reads THD low below 10 kHz and near 100 kHz.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every row with its run, the DC input range and power-down, the common-mode range at the nine points, f0 against temperature and supply at one code, and the error budget. `make datasheet-runs` makes its tables and plots.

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
| benches/ | the plain ngspice decks (cell, trim, dc, loop, function, noise, psrr, range, powerdown, pd_toggle, and core for the drawn core alone), their shared harness, ADC load and trim search (trim_search.ctl, included by the decks that search for the code themselves), and measure.py, which turns each deck's tables into figures; model.py, the model's command bench; the decks of the datasheet and the records |
| model/ | rasbiq.sv, the real-number model; testbench.sv, its self-checking testbench; response.sv, which prints the model's -3 dB point; records.sv, the long records |
| layout/ | core.py, the drawing of the core, and rules.py, our own measure of LU.b and the wide-line spacing |
| signoff/ | rasbiq.toml, core.toml, the locked limits (bias and buffer ones too, for the blocks still to be drawn) and the pending list |
| crossings/, datasheet/, records/ | configurations that include rasbiq.toml for runs outside CI: the crossings, the datasheet's runs and the transistor records |
| scripts/ | check_devices.py (every sg13_hv device inside the model's fitted range), datasheet.py and records.py (the figures of those runs), and the plot scripts |
| tests/ | tests of every measurement script and of the model, their cases, and the planted faults |
| doc/ | the datasheet, the records, the design review table, the crossing runs, notes on each design failure, plots |
