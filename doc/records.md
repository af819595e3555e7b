# Records of the filter

At a 20 kHz tone the distortion of Rasbiq is the second and third harmonics of the input pairs' compression. It reaches 1% THD (-40 dBc) at 211 mVpp on the transistors, which against the in-band noise of 61.8 uVrms gives a dynamic range of 61.6 dB. The step response of the trimmed filter overshoots by 3.1 to 3.6% and settles to 0.1% within 8 us. The SystemVerilog model, run with the parameter set of the model bench, matches these figures closely at 20 kHz and in the step, but it has no even-order distortion, so it reads up to 8 dB low at low frequency, where the second harmonic leads.

These records were taken on the design with the quiet pair well, at tt and code 7, the code that the trim picks at tt and 27 C. They are too long for CI. They run on the model with `make records` and once on the transistors at typical with `make records-transistors`, and the tables below put the two side by side.

## Runs

Every figure in this note comes from one of these runs. The transistor runs use the extracted core with the schematic bias and buffer, at the tt corner (3.3 V, 27 C) and code 7.

| run | command | date (UTC) | corner | netlist or parameter set | wall time |
|---|---|---|---|---|---|
| T | `make records-transistors` | 2026-12-25 20:06 | tt, code 7 | core extracted, bias and buffer schematic | 12 min 32 s |
| M | `make records PARAMETERS=build/model/parameters_tt.txt` | 2026-12-25 20:20 | tt, code 7 | model, tt set below | 1 min 37 s |

Run T is one noise run (3 s) and three `signoff sim records/records.toml` sweeps, each with three simulations at a time, beside other runs on the machine. The amplitude sweep took 213 s (101 to 106 s a run), the frequency sweep 483 s and the two steps 50 s (48 s and 49 s). The 1 kHz tone sets the length of the frequency sweep, and the table of that sweep gives each run's time. Run M runs the model's records three at a time in Icarus and takes the noise from the same noise bench. Both print every figure and write them to build/records/. The second and third harmonics below were read from the same tables with the harmonic helper of scripts/records.py, in a scratch run.

The model's parameter set came from `make model-parameters` of 2026-12-25 20:19 UTC (the model bench at tt, code 7). build/ is not kept, so its values are given here.

| code | vdd | iref | gm | vl | go | vk | pole_hz | c1 | c2 | vos_buffer | other offsets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 7 | 3.3 V | 1 uA | 8.904 uS | 211.7 mV | 3.817 nS | 1.6596 V | 794.3 kHz | 4.544 pF | 11.332 pF | -1.0 uV | 0 |

## How the records are taken

The transistor decks are benches/records_thd.sp and benches/records_step.sp, run through records/records.toml, which includes signoff/rasbiq.toml and adds the two benches. They drive the whole chain as the function bench does (the supply ramp, the 10 kOhm source and the ADC clocked at 1 MS/s into 2 pF), but with pd held high through the ramp and released at 20 us, as the datasheet recommends. The quiet pair well then starts at vdd, and the window opens at 400 us, once it has settled to the microvolt level. A first run of the frequency sweep with a window from 60 us found no harmonic above the floor at 1 to 5 kHz, where the well's settling raised the floor to about -92 dBc. The model's testbench (model/records.sv) drives vin directly, since the model has no source resistance, and writes time, vin and vout every 10 ns. Both use the same instants.

| record | input | read |
|---|---|---|
| THD | tone from 40 us (amplitude in Vpp) | vout from 400 us over an even number of whole periods and at least 100 us (2 periods from 1 to 20 kHz, 6 at 50 kHz, 10 at 100 kHz) |
| step | step of 10 or 60 mV at 400 us, 1 ns edge, record to 430 us | levels averaged over the 10 us before the step and the last 10 us |

scripts/records.py turns the tables into figures, with the harmonic and THD helpers of measure.py.

- THD sums harmonics 2 to 10 that the run resolves. A harmonic counts when it stands 10 dB above the floor (the RMS of the bins halfway between harmonics, 1.5 to 10.5), above -160 dBc (the tables carry ten digits) and below 500 kHz. Above 500 kHz a harmonic folds back into the band of the 1 MS/s ADC.
- The 1% THD amplitude is interpolated, linear in dB against log amplitude, between the two sweep points around -40 dBc. Both sweeps use the same amplitudes, and the model's sweep would go on in steps of a factor of sqrt(2) if it had not reached 1% by 260 mVpp.
- Overshoot is the largest excursion beyond the final level, in percent of the step. Settling time runs from the edge until vout stays within 0.1% of the step around the final level.
- The dynamic range is 20 log10 of the 1% THD amplitude in Vrms over the input-referred noise from 1 Hz to 200 kHz, which `signoff sim signoff/rasbiq.toml noise --corner tt` estimates from .noise (61.75 uVrms). Against the worst noise of the three corners in the sign-off run (70.5 uVrms at fast), the same amplitude would give 1.1 dB less.

The step deck holds the sampling switch closed (2 pF stays on vout) unless `clocked=1` is given. With the clock running, each edge kicks vout by up to +1.66 mV and -0.70 mV for some 40 ns, against a 0.1% band of 10 uV around a 10 mV step, and the measurement fails, as it should, with "the output is outside the settling band within the span that sets its final level". That clocked run was made on the design of commit 584e7a9 and not repeated.

## THD against amplitude

20 kHz, runs T and M.

| amplitude | transistors | harmonics counted | model | harmonics counted |
|---|---|---|---|---|
| 60 mVpp | -60.89 dBc | 4 | -62.01 dBc | 4 |
| 100 mVpp | -53.18 dBc | 4 | -53.08 dBc | 5 |
| 140 mVpp | -47.52 dBc | 6 | -47.16 dBc | 6 |
| 180 mVpp | -43.00 dBc | 6 | -42.70 dBc | 7 |
| 220 mVpp | -39.17 dBc | 8 | -39.10 dBc | 7 |
| 260 mVpp | -35.80 dBc | 8 | -36.08 dBc | 7 |
| 1% THD at | 210.7 mVpp | | 209.2 mVpp | |

![THD against amplitude](thd_amplitude.png)

The 60 mVpp point repeats the function bench's THD at tt (-60.9 dBc in the sign-off run, which powers up with pd low at code 7 and reads two periods from 100 us). The gain at 20 kHz falls from -0.013 dB at 60 mVpp to -0.034 dB at 260 mVpp on the transistors and to -0.030 dB on the model. The 1% point moved from 188 mVpp on the design of commit 584e7a9 (code 6, all four wells alike) to 211 mVpp here.

## THD against frequency

60 mVpp, runs T and M. The second and third harmonics are given in dBc.

| frequency | transistors | H2 | H3 | run time | model | H2 | H3 | run time |
|---|---|---|---|---|---|---|---|---|
| 1 kHz | -79.70 dBc | -80.2 | -89.0 | 467 s | -87.85 dBc | -111.1 | -87.9 | 57 s |
| 2 kHz | -77.70 dBc | -79.2 | -83.0 | 273 s | -81.85 dBc | -111.1 | -81.9 | 33 s |
| 5 kHz | -72.14 dBc | -75.2 | -75.1 | 161 s | -73.91 dBc | -111.1 | -73.9 | 19 s |
| 10 kHz | -66.62 dBc | -70.2 | -69.1 | 119 s | -67.91 dBc | -111.1 | -67.9 | 14 s |
| 20 kHz | -60.89 dBc | -64.8 | -63.2 | 100 s | -62.01 dBc | -111.2 | -62.0 | 12 s |
| 50 kHz | -54.80 dBc | -59.2 | -56.8 | 106 s | -55.68 dBc | -111.5 | -55.7 | 13 s |
| 100 kHz | -58.08 dBc | -62.0 | -60.4 | 107 s | -59.77 dBc | -114.7 | -59.8 | 12 s |

At 100 kHz only harmonics 2 to 4 lie below 500 kHz.

## Step response

Runs T and M, sampling switch held closed.

| step | transistors overshoot | settling to 0.1% | model overshoot | settling to 0.1% |
|---|---|---|---|---|
| 10 mV | 3.63% | 7.81 us | 3.97% | 7.78 us |
| 60 mV | 3.10% | 6.34 us | 3.22% | 6.26 us |

![Step response](step.png)

The larger step overshoots less on both, because the cells compress at 60 mV. The final level over the step is 0.99934 and 0.99899 of the step on the transistors, and 0.99957 and 0.99952 on the model. The overshoot is lower than the 4.3 to 5.2% of the design of commit 584e7a9, whose trimmed response had a higher Q (gain at 100 kHz of -0.245 dB at tt against -0.342 dB now).

## Dynamic range

| | transistors (run T) | model (run M) |
|---|---|---|
| 1% THD amplitude | 210.7 mVpp, 74.5 mVrms | 209.2 mVpp, 74.0 mVrms |
| input-referred noise, 1 Hz to 200 kHz | 61.75 uVrms | 61.75 uVrms (transistors) |
| dynamic range | 61.6 dB | 61.6 dB |

## How far the model carries

- The third harmonic agrees within 1.3 dB from 1 to 100 kHz, so the model carries the THD at 20 kHz and above within 1.7 dB, the 1% THD amplitude (within 1%) and the dynamic range.
- The model has no second harmonic (near -111 dBc), while the transistors' lies between -59 and -80 dBc. Where it leads, the model reads low: by 8.2 dB at 1 kHz, 4.2 dB at 2 kHz and 1.7 dB at 100 kHz.
- Overshoot is 0.1 to 0.35 points higher in the model and settling under 0.1 us shorter. Both settle on the same lobe of the ringing.
- The model gives all four cells G3's parameters, while G1 and G2 sit on the quiet well (see the README's model table).
- The model does not show the kick of the ADC's sampling switch, nor its sidebands at the clock frequency.

## Open points

- The records were run at tt and code 7 alone. The slow and fast corners need their own parameter sets from the model bench.
- The model's records should be run again whenever the model bench's parameter set changes, since run M rests on the set above.
