# PWM-shaped primary current on the model, b3ea59b-dirty

Made by `make pwm` (model/records.py pwm) on the Verilog-A model, model/resmira.va, with the parameters that model/fit.py fitted at tt. The card is build/model/fit/tt/spec/model/tt/resmira_model.spice, fitted at 1.8 V and 27 C. The trim pins are at the nominal codes (gain 28, phase 6), and the bench coil and the ADC's 2 pF are part of the model.

The primary current is the ripple of an inductive load switched at 20 kHz with 35% duty (0.2 A peak about its mean, rising for 17.5 us and falling for 32.5 us) on a 1 kHz load current of 0.2 A peak. The primary peaks at 0.400 A, which is full scale (0.4 A). The ramps have sharp corners, so every harmonic of 20 kHz is present up to and past 1 MHz, falling 40 dB a decade, except multiples of 400 kHz, which a 35% duty does not make.

The transient runs 12 ms with a fixed maximum step of 20 ns (50 points a cycle at 1 MHz) and reltol 1e-4. The spectra of the output and the primary current are taken over the last 10 ms, which holds whole cycles of both currents, so no window is needed. The transfer at each line is the output over the primary current divided by the 1000 turns.

The ideal is the trimmed response that matches the companion channel: an inverting 1 MHz pole scaled to 1250 ohm at 100 kHz, where it lags 5.71 degrees. Gain error is the measured transfer's magnitude against the ideal's, and phase error is the measured lag less the ideal's, at each harmonic from 20 kHz to 200 kHz. All 100 lines to 2 MHz are in pwm_b3ea59b-dirty.csv.

| Harmonic | Frequency (kHz) | Primary (mA peak) | Output (mV peak) | Gain error (%) | Phase error (deg) |
|---|---|---|---|---|---|
| 1 | 20 | 158.73 | 200.73 | +0.687 | -13.765 |
| 2 | 40 | 36.03 | 45.22 | -0.023 | -5.964 |
| 3 | 60 | 3.10 | 3.88 | -0.180 | -3.011 |
| 4 | 80 | 10.59 | 13.23 | -0.263 | -1.252 |
| 5 | 100 | 5.04 | 6.28 | -0.332 | +0.031 |
| 6 | 120 | 1.53 | 1.90 | -0.403 | +1.075 |
| 7 | 140 | 3.59 | 4.45 | -0.478 | +1.981 |
| 8 | 160 | 1.64 | 2.02 | -0.561 | +2.801 |
| 9 | 180 | 1.00 | 1.23 | -0.651 | +3.562 |
| 10 | 200 | 1.78 | 2.18 | -0.750 | +4.281 |

## Result

- At 100 kHz the model is 1245.8 ohm and 5.741 degrees, so against the ideal the gain is -0.332% and the phase +0.031 degrees: within the trim windows of 0.5% and 0.3 degrees is met.
- The gain moves by at most 0.164 dB from its 100 kHz value over the harmonics from 20 kHz to 200 kHz: within the specification's 0.5 dB is met.
- The phase error over the band runs from -13.765 to +4.281 degrees. The specification sets no phase limit away from 100 kHz.
- An AC analysis of the same model at the ten harmonics agrees with the transient's transfer within 0.007% and 0.001 degrees.
- The TIA output stays between 0.611 and 1.167 V, against the model's swing of 0.013 to 1.706 V: linear with 50 mV to spare is met. The output spans 0.624 to 1.146 V.

Sources as run (git object ids): model/resmira.va 468ea3d22f, model/fit.py 6f77073015, model/records.py bfbf3d2f0a.
