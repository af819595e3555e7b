# Records of the filter

At a 20 kHz tone the distortion of Rasbiq is mostly the third harmonic of the input pairs' compression. It reaches 1% THD (-40 dBc) at 188 mVpp on the transistors, which against the in-band noise of 66.9 uVrms gives a dynamic range of 59.9 dB. The step response of the trimmed filter overshoots by 4.3 to 5.2% and settles to 0.1% within 9 us. The SystemVerilog model, run with the parameter set of the model bench, matches these figures closely at 20 kHz and in the step, but it has no even-order distortion, so it reads up to 7.8 dB low at low frequency, where the second harmonic leads.

These records were taken on the design at commit 584e7a9, before the input range and power-down work (pair wells on the sources, eleven C2 units, the earlier buffer), and were not run again on the present design. They are too long for CI. They run on the model with `make records` and once on the transistors at typical with `make records-transistors`, and the tables below put the two side by side.

## Runs

Every figure in this note comes from one of these runs. The transistor runs use the extracted core with the schematic bias and buffer, at the tt corner (3.3 V, 27 C) and code 6, the code that the trim picks at tt and 27 C.

| run | command | date (UTC) | corner | netlist or parameter set | wall time |
|---|---|---|---|---|---|
| T | `make records-transistors` | 2026-12-25 12:28 | tt, code 6 | core extracted, bias and buffer schematic | 5 min 43 s |
| M | `make records PARAMETERS=build/model/parameters_tt.txt` | 2026-12-25 12:37 | tt, code 6 | model, tt set below | 48 s |
| C | `signoff sim records/records.toml records_step --corner tt --at code=6 --at step=0.01 --at clocked=1 --out build/records/runs/step_clocked` | 2026-12-25 12:36 | tt, code 6 | core extracted, bias and buffer schematic | about 11 s |

Run T is one noise run (2 s) and three `signoff sim records/records.toml` sweeps, each with three simulations at a time. The amplitude sweep took 51 s (24 to 25 s a run), the frequency sweep 277 s and the two steps 10 s (8 s and 7 s). The 1 kHz tone sets the length of the frequency sweep, and the table of that sweep gives each run's time. Run M runs the model's records three at a time in Icarus and takes the noise from the same noise bench. Both print every figure and write them to build/records/.

The model's parameter set came from `make model-parameters` of 2026-12-25 12:24 UTC (the model bench at tt, code 6). build/ is not kept, so its values are given here.

| code | vdd | iref | gm | vl | go | vk | pole_hz | c1 | c2 | vos_buffer | other offsets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 3.3 V | 1 uA | 7.802 uS | 192.6 mV | 3.244 nS | 1.6224 V | 721.7 kHz | 4.530 pF | 10.284 pF | -12.4 uV | 0 |

## How the records are taken

The transistor decks are benches/records_thd.sp and benches/records_step.sp, run through records/records.toml, which includes signoff/rasbiq.toml and adds the two benches. They drive the whole chain as the function bench does: the supply ramp, the 10 kOhm source and the ADC clocked at 1 MS/s into 2 pF. The model's testbench (model/records.sv) drives vin directly, since the model has no source resistance, and writes time, vin and vout every 10 ns. Both use the same instants.

| record | input | read |
|---|---|---|
| THD | tone from 40 us (amplitude in Vpp) | vout from 60 us over an even number of whole periods and at least 100 us (2 periods from 1 to 20 kHz, 6 at 50 kHz, 10 at 100 kHz) |
| step | step of 10 or 60 mV at 50 us, 1 ns edge, record to 80 us | levels averaged over the 10 us before the step and the last 10 us |

scripts/records.py turns the tables into figures, with the harmonic and THD helpers of measure.py.

- THD sums harmonics 2 to 10 that the run resolves. A harmonic counts when it stands 10 dB above the floor (the RMS of the bins halfway between harmonics, 1.5 to 10.5), above -160 dBc (the tables carry ten digits) and below 500 kHz. Above 500 kHz a harmonic folds back into the band of the 1 MS/s ADC.
- The 1% THD amplitude is interpolated, linear in dB against log amplitude, between the two sweep points around -40 dBc. Both sweeps use the same amplitudes, and the model's sweep would go on in steps of a factor of sqrt(2) if it had not reached 1% by 260 mVpp.
- Overshoot is the largest excursion beyond the final level, in percent of the step. Settling time runs from the edge until vout stays within 0.1% of the step around the final level.
- The dynamic range is 20 log10 of the 1% THD amplitude in Vrms over the input-referred noise from 1 Hz to 200 kHz, which `signoff sim signoff/rasbiq.toml noise --corner tt` estimates from .noise (66.94 uVrms). Against the worst noise of the three corners in the sign-off run (77.1 uVrms at fast), the same amplitude would give 1.2 dB less.

The step deck holds the sampling switch closed (2 pF stays on vout) unless `clocked=1` is given. Run C shows why. With the clock running, each edge kicks vout by up to +1.66 mV and -0.70 mV for some 40 ns, against a 0.1% band of 10 uV around a 10 mV step. Its measurement fails, as it should, with "the output is outside the settling band within the span that sets its final level".

## THD against amplitude

20 kHz, runs T and M.

| amplitude | transistors | harmonics counted | model | harmonics counted |
|---|---|---|---|---|
| 60 mVpp | -59.72 dBc | 3 | -59.97 dBc | 5 |
| 100 mVpp | -51.41 dBc | 4 | -51.03 dBc | 5 |
| 140 mVpp | -45.51 dBc | 5 | -45.10 dBc | 7 |
| 180 mVpp | -40.86 dBc | 7 | -40.62 dBc | 7 |
| 220 mVpp | -36.94 dBc | 7 | -37.00 dBc | 8 |
| 260 mVpp | -33.51 dBc | 8 | -33.97 dBc | 8 |
| 1% THD at | 188.1 mVpp | | 186.3 mVpp | |

![THD against amplitude](thd_amplitude.png)

The 60 mVpp point repeats the function bench's THD (-60.5 dBc in the sign-off run, which starts from the supply ramp at code 7 and reads two periods from 100 us). The gain at 20 kHz falls from -0.001 dB at 60 mVpp to -0.029 dB at 260 mVpp on the transistors and to -0.025 dB on the model.

## THD against frequency

60 mVpp, runs T and M. The second and third harmonics are given in dBc.

| frequency | transistors | H2 | H3 | run time | model | H2 | H3 | run time |
|---|---|---|---|---|---|---|---|---|
| 1 kHz | -77.97 dBc | -78.6 | -86.9 | 275 s | -85.77 dBc | -100.6 | -85.9 | 37 s |
| 2 kHz | -76.15 dBc | -77.9 | -80.9 | 131 s | -79.87 dBc | -100.6 | -79.9 | 19 s |
| 5 kHz | -70.88 dBc | -75.1 | -73.0 | 59 s | -71.94 dBc | -100.6 | -72.0 | 8 s |
| 10 kHz | -65.44 dBc | -70.8 | -66.9 | 33 s | -65.94 dBc | -100.6 | -65.9 | 4 s |
| 20 kHz | -59.72 dBc | -65.8 | -61.0 | 23 s | -59.97 dBc | -100.6 | -60.0 | 3 s |
| 50 kHz | -53.90 dBc | -62.0 | -54.6 | 23 s | -53.64 dBc | -100.8 | -53.6 | 3 s |
| 100 kHz | -55.92 dBc | -58.0 | -60.0 | 23 s | -59.67 dBc | -104.3 | -59.7 | 3 s |

At 100 kHz only harmonics 2 to 4 lie below 500 kHz. Run T's 9th harmonic there (900 kHz) stands at -49.4 dBc. It is the lower sideband of the 1 MHz clock, which lands on a harmonic only because 100 kHz divides 1 MHz, and counted it would give -48.6 dBc.

## Step response

Runs T and M, sampling switch held closed.

| step | transistors overshoot | settling to 0.1% | model overshoot | settling to 0.1% |
|---|---|---|---|---|
| 10 mV | 5.17% | 8.76 us | 5.75% | 8.66 us |
| 60 mV | 4.32% | 8.96 us | 4.77% | 8.84 us |

![Step response](step.png)

The larger step overshoots less on both, because the cells compress at 60 mV. The final level over the step is 0.99948 and 0.99908 of the step on the transistors, and 0.99959 and 0.99958 on the model.

## Dynamic range

| | transistors (run T) | model (run M) |
|---|---|---|
| 1% THD amplitude | 188.1 mVpp, 66.5 mVrms | 186.3 mVpp, 65.9 mVrms |
| input-referred noise, 1 Hz to 200 kHz | 66.94 uVrms | 66.94 uVrms (transistors) |
| dynamic range | 59.9 dB | 59.9 dB |

## How far the model carries

- The third harmonic agrees within 1.0 dB from 1 to 100 kHz, so the model carries the THD at 20 kHz and above, the 1% THD amplitude (within 1%) and the dynamic range.
- The model has no second harmonic (near -100 dBc), while the transistors' lies between -58 and -79 dBc. Where it leads, the model reads low: by 7.8 dB at 1 kHz, 3.7 dB at 2 kHz and 3.7 dB at 100 kHz.
- Overshoot is 0.45 to 0.6 points higher in the model and settling 0.1 us shorter. Both settle on the same lobe of the ringing.
- The model does not show the kick of the ADC's sampling switch, nor its sidebands at the clock frequency.

## Open points

- The records were run at tt and code 6 alone. The slow and fast corners need their own parameter sets from the model bench.
- The model's records should be run again whenever the model bench's parameter set changes, since run M rests on the set above.
