# PWM-shaped primary current on the model, e5ad854

Made by `make pwm` (model/records.py pwm) on the Verilog-A model, model/resmira.va, with the parameters that model/fit.py fitted at tt. The card is build/model/fit/tt/spec/model/tt/resmira_model.spice, fitted at 1.8 V and 27 C. The trim pins are at the nominal codes (gain 28, phase 6), and the bench coil and the ADC's 2 pF are part of the model.

The primary current is the ripple of an inductive load switched at 20 kHz with 35% duty (0.2 A peak about its mean, rising for 17.5 us and falling for 32.5 us) on a 1 kHz load current of 0.2 A peak. The primary peaks at 0.400 A, which is full scale (0.4 A). The ramps have sharp corners, so every harmonic of 20 kHz is present up to and past 1 MHz, falling 40 dB a decade, except multiples of 400 kHz, which a 35% duty does not make.

The transient runs 12 ms with a fixed maximum step of 20 ns (50 points a cycle at 1 MHz) and reltol 1e-4. The spectra of the output and the primary current are taken over the last 10 ms, which holds whole cycles of both currents, so no window is needed. The transfer at each line is the output over the primary current divided by the 1000 turns.

The ideal is the trimmed response that matches the companion channel: an inverting 1 MHz pole scaled to 1250 ohm at 100 kHz, where it lags 5.71 degrees. Gain error is the measured transfer's magnitude against the ideal's, and phase error is the measured lag less the ideal's, at each harmonic from 20 kHz to 200 kHz. All 100 lines to 2 MHz are in pwm_e5ad854.csv.

| Harmonic | Frequency (kHz) | Primary (mA peak) | Output (mV peak) | Gain error (%) | Phase error (deg) |
|---|---|---|---|---|---|
| 1 | 20 | 158.73 | 201.91 | +1.278 | -12.671 |
| 2 | 40 | 36.03 | 45.43 | +0.439 | -5.478 |
| 3 | 60 | 3.10 | 3.89 | +0.280 | -2.757 |
| 4 | 80 | 10.59 | 13.29 | +0.221 | -1.134 |
| 5 | 100 | 5.04 | 6.31 | +0.190 | +0.052 |
| 6 | 120 | 1.53 | 1.91 | +0.170 | +1.021 |
| 7 | 140 | 3.59 | 4.47 | +0.154 | +1.865 |
| 8 | 160 | 1.64 | 2.03 | +0.140 | +2.631 |
| 9 | 180 | 1.00 | 1.24 | +0.127 | +3.346 |
| 10 | 200 | 1.78 | 2.20 | +0.113 | +4.025 |

## Result

- At 100 kHz the model is 1252.4 ohm and 5.763 degrees, so against the ideal the gain is +0.190% and the phase +0.052 degrees: within the trim windows of 0.5% and 0.3 degrees is met.
- The gain moves by at most 0.135 dB from its 100 kHz value over the harmonics from 20 kHz to 200 kHz: within the specification's 0.5 dB is met.
- The phase error over the band runs from -12.671 to +4.025 degrees. The specification sets no phase limit away from 100 kHz.
- An AC analysis of the same model at the ten harmonics agrees with the transient's transfer within 0.007% and 0.001 degrees.
- The TIA output stays between 0.610 and 1.168 V, against the model's swing of 0.000 to 1.809 V: linear with 50 mV to spare is met. The output spans 0.620 to 1.152 V.

Sources as run (git object ids): model/resmira.va fd383ce95e, model/fit.py 66cc659d4b, model/records.py d2c0e9ba1e.
