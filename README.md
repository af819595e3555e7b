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
| model_agreement | +- 3 % | none | | | pending, the model is not built yet |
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

The trim picks codes 3, 6 and 9 at tt (-40, 27 and 85 C), 5, 9 and 13 at slow and 1, 4 and 6 at fast, so the trim unit needed no re-centring after the extraction. Two planted faults are caught in the rasbiq run on the extracted core: a trim bench that loses its convergence aids and falls back to a transient operating point (caught by operating_point), and three C2 units wired to n1 in both the schematic and layout/core.py (caught by butterworth_shape, +1.83 to +2.13 dB). The core run catches a mirror gate line drawn one segment short by LVS.

The crossings of the ranges that the locked corners leave out (ss at 3.6 V, ff at 3.0 V, and passives against transistors) were run once with `make crossings`; every row was met, and the note Crossings of the ranges (doc/) records them. What is not built yet stands in signoff/pending: the model and its fault, and the datasheet.

## The drawn core

![The drawn core](doc/core_layout.png)

layout/core.py draws the flat cell `core` with the kit's PCells, 132.32 um by 221.4 um (29,296 um2). From the bottom up:

- the 15 MIM units in a 4 by 4 array, C1 (four units) in the centre, C2 (eleven) around it and one dummy unit on vss in a corner, top plates to the nodes and bottom plates to vss;
- four bands, one a transconductor, each an input pair drawn as dummy AABBBBAA dummy (four 7.5 um fingers a side, the row ending in the tail diffusion, dummies wholly on the tail) over its mirror, whose two four-segment stacks are interleaved ABBA ABBA between substrate ties;
- the eight tail halves in one common-centroid array G1 G2 GQ G3 G3 GQ G2 G1 in an n-well at vdd.

n1 and n2 leave the array away from vin; the extraction still finds 3.2 fF from vin to n1, which with a gm near 8 uS puts a feedforward zero near 400 MHz, far above the band. `signoff run signoff/core.toml` finds no DRC violation, matches 63 devices and 6 ports in LVS and extracts 811.6 fF of wiring. layout/rules.py, our own measure of LU.b and the spacing beside wide lines, runs on the drawn GDS in `make test`. `make layout` writes the GDS to build/; it is never committed.

## Using it

The machine must have ngspice 45, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`; these come with the project's machine image. Two commands do all the set-up that remains and run:

```
make typical    # the main bench (whole chain, transient, ADC clocked) at tt
make test       # the project's own tests, as .ci/run calls them
```

`make signoff` runs `signoff run` on every configuration in signoff/, which is what CI does after the tests. `signoff` is a tool that the project needs. It judges the project and builds nothing, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. While designing, `signoff sim signoff/rasbiq.toml BENCH --corner tt` runs one bench at one corner. `make plots` redraws the response above from the last full run and the core's picture from its GDS (scripts/plot_layout.py).

## Files

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: bias, transconductor, core, buffer and the top rasbiq |
| benches/ | the plain ngspice decks (cell, trim, dc, loop, function, noise, psrr, and core for the drawn core alone), their shared harness and ADC load, and measure.py, which turns each deck's tables into figures |
| layout/ | core.py, the drawing of the core, and rules.py, our own measure of LU.b and the wide-line spacing |
| signoff/ | rasbiq.toml, core.toml, the locked limits and the pending list |
| crossings/ | crossings.toml, the corners of passives against transistors for `make crossings` |
| scripts/ | check_devices.py (every sg13_hv device inside the model's fitted range), plot_response.py and plot_layout.py |
| tests/ | tests of measure.py, check_devices.py and rules.py, their cases, and the planted faults |
| doc/ | the design review table, the crossing runs, notes on each design failure, plots |
