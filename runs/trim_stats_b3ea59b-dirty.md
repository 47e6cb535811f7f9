# Trim statistics on the model, b3ea59b-dirty

Made by `make trim-stats` (model/records.py trim-stats) on the Verilog-A model, model/resmira.va, with trim/procedure.py run through a model tester. Each shot of the model tester is an AC analysis at the tester's two tones (100 kHz and 400 kHz), so a shot holds no capture or extraction error and no large-signal effect. The procedure is the product's: the nominal shot, a shot with each code moved, the solved codes, the verify shot and its neighbour.

There are 3000 parts, drawn with seed 1 and each from its own stream, all at 25 C, where production trims. Every draw is uniform between its ends, so the corners are as likely as the middle and the shares below describe coverage between the corners, not a production yield.

The amplifier parameters come from the fits at tt, ss_cold and ff_hot at 25 C and both supply ends (build/model/fit/corners): straight between the supply ends, then geometric from tt toward ss_cold or ff_hot along a process position from -1 to +1. Every resistor and capacitor comes from the tt fit instead, because the film and MIM move on their own. The res_high_po film moves every model resistance together by up to 12.5% either way. The MIM film moves every capacitance together from -14.1% to +15.4%, the bank unit's change at ff_hot and ss_cold in the fits. The phase stage's Rin and Rfb move together, so their ratio holds.

Mismatch is drawn at the size that the 30-sample runs of signoff/resmira.toml show (schematic, TIA extracted). Each ladder bit has its own error, 0.0005, 0.0028, 0.0084, 0.0054, 0.037, 0.104 LSB (1 sigma, bit 0 first), which gives a worst step error of about 0.25 LSB over 30 parts as the ladder run did. A bank unit moves by 0.087% (the kit's MIM figure for a 5.28 um unit). The chain's gain moves by 0.53% through the driver's feedback resistor, and C0 moves so that the lag at the nominal codes moves by 0.028 degrees, as the 30-sample runs spread before trim.

Every part's draws, codes and residuals are in trim_stats_b3ea59b-dirty.csv.

| Residual after trim | Mean | Std | Least | Greatest |
|---|---|---|---|---|
| gain (%) | +0.002 | 0.156 | -0.469 | +0.446 |
| lag (deg) | +0.003 | 0.123 | -0.261 | +0.260 |

| Gain codes | 0 to 7 | 8 to 15 | 16 to 23 | 24 to 31 | 32 to 39 | 40 to 47 | 48 to 55 | 56 to 63 |
|---|---|---|---|---|---|---|---|---|
| parts | 213 | 474 | 485 | 462 | 485 | 456 | 192 | 0 |

| Phase code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| parts | 0 | 1 | 83 | 283 | 371 | 473 | 482 | 347 | 284 | 191 | 146 | 76 | 27 | 3 | 0 | 0 |

| Part | Process | Supply (V) | Film (%) | MIM (%) | Status | Codes | Gain (ohm) | Lag (deg) |
|---|---|---|---|---|---|---|---|---|
| 50 | -0.88 | 1.854 | +11.8 | -11.4 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 82 | -0.80 | 1.643 | -11.8 | -2.2 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 123 | -0.17 | 1.881 | -3.8 | -1.6 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 136 | -0.29 | 1.950 | -12.5 | -0.1 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 148 | -0.65 | 1.906 | +10.5 | +2.8 | failed: shot4_g47_p4: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 155 | -0.59 | 1.787 | +11.2 | +2.4 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 160 | -0.19 | 1.976 | +0.3 | -12.7 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 165 | +0.01 | 1.849 | -9.3 | -2.7 | failed: shot4_g9_p9: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 172 | +0.52 | 1.694 | +3.8 | -2.4 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 182 | -0.98 | 1.915 | -0.3 | +15.4 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 189 | +0.50 | 1.751 | -0.8 | +1.3 | failed: shot1_g28_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |
| 193 | +0.28 | 1.855 | +2.2 | -6.2 | failed: shot2_g44_p6: no DC operating point, ngspice fell back to a transient op | ,  |  |  |

## Result

- Trimmed into both windows (gain 1250 ohm +/-0.5%, lag 5.71 +/-0.3 degrees): 2767 of 3000 (92.2%).
- Gain window met: 2767 of 3000 (92.2%). Phase window met: 2767 of 3000 (92.2%).
- Of the 2767 parts whose every shot simulated, 2767 trimmed into both windows.
- Status of every part: failed 233, trimmed 2767.
- Trimmed with a spare code each way: 2767 of 3000 (92.2%).
- Parts that failed with 'no DC operating point, ngspice fell back to a transient op': 233.
- Codes used: gain 1 to 55, phase 1 to 13.

Sources as run (git object ids): model/resmira.va 468ea3d22f, model/fit.py 6f77073015, model/records.py bfbf3d2f0a.
