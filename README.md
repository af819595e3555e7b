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

All figures come from the `signoff run signoff/rasbiq.toml` that .ci/run makes on a fresh clone, on the schematic (every block as transistors, with estimated wire loads), at the three locked corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, wcs) and fast (ff, 3.6 V, bcs), each also at -40, 27 and 85 C where the row asks. The core is not drawn yet, so no figure is from an extracted layout.

| row | limit | worst | where | status |
|---|---|---|---|---|
| corner_frequency | 190 to 210 kHz | 195.7 kHz (range 195.7 to 204.1) | tt 27 C, code 6 | met, schematic |
| dc_gain | 0 +- 0.5 dB | -0.005 dB | fast, code 0 | met, schematic |
| offset | +- 2 mV | -0.56 mV | slow 85 C, code 14 | met, schematic |
| offset_sigma | at most 3 mV | 1.41 mV | tt, 30 samples | met, schematic |
| thd | at most -35 dBc | -51.8 dBc | slow, code 0 | met, schematic |
| phase_margin | at least 55 deg | 57.9 deg | fast, switch closed | met, schematic |
| power | at most 150 uW | 85.2 uW | tt, code 15 | met, schematic |
| function_typical | 0 +- 0.2 dB | -0.004 dB | tt | met, schematic |
| function | 0 +- 0.5 dB | -0.015 dB | slow, code 0 | met, schematic |
| startup | +- 10 mV | -0.034 mV | slow | met, schematic |
| model_agreement | +- 3 % | none | | pending, the model is not built yet |
| noise (stretch) | at most 150 uVrms | 77.0 uVrms | fast | met, schematic, estimated from .noise |
| psrr (stretch) | at least 40 dB | 95.5 dB | fast | met, schematic |

The project adds its own rows to the locked ones. They hold the design review's covering tests and the Butterworth shape.

| project row | limit | worst | where | status |
|---|---|---|---|---|
| butterworth_shape (gain at 100 kHz against DC) | -0.56 to 0.04 dB | -0.172 dB | fast 27 C | met, schematic |
| corner_frequency_margin | 193.8 to 205.9 kHz | 204.1 kHz (range 195.7 to 204.1) | slow -40 C, code 6 | met, schematic |
| trim_code_inside | codes 1 to 14 | code 14 at slow 85 C, code 1 at fast -40 C | | met, schematic |
| offset_schematic | +- 1.5 mV | -0.56 mV | slow 85 C | met, schematic |
| peaking | at most 0.2 dB | 0.0002 dB | tt 27 C | met, schematic |
| operating_point (worst vout - vin over the 16 codes) | at most 50 mV | 0.64 mV | slow 85 C | met, schematic |
| cell_gain (one transconductor at code 15) | at least 650 | 1552 | fast 85 C | met, schematic |

Two planted faults are caught in the same run: a trim bench that loses its convergence aids and falls back to a transient operating point (caught by operating_point), and C2 drawn with as many units as C1 (caught by butterworth_shape). What is not built yet stands in signoff/pending: the drawn core, the model, the datasheet and the crossing runs.

## Using it

The machine must have ngspice 45, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`; these come with the project's machine image. Two commands do all the set-up that remains and run:

```
make typical    # the main bench (whole chain, transient, ADC clocked) at tt
make test       # the project's own tests, as .ci/run calls them
```

`make signoff` runs `signoff run` on every configuration in signoff/, which is what CI does after the tests. `signoff` is a tool that the project needs. It judges the project and builds nothing, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. While designing, `signoff sim signoff/rasbiq.toml BENCH --corner tt` runs one bench at one corner. `make plots` redraws the plot above from the last full run.

## Files

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: bias, transconductor, core, buffer and the top rasbiq |
| benches/ | the plain ngspice decks (cell, trim, dc, loop, function, noise, psrr), their shared harness and ADC load, and measure.py, which turns each deck's tables into figures |
| signoff/ | rasbiq.toml, the locked limits and the pending list |
| scripts/ | check_devices.py (every sg13_hv device inside the model's fitted range) and plot_response.py |
| tests/ | tests of measure.py and check_devices.py, their cases, and the planted faults |
| doc/ | the design review table, notes on each design failure, plots |
