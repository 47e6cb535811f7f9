# Trim statistics on the model, e5ad854

Made by `make trim-stats` (model/records.py trim-stats) on the Verilog-A model, model/resmira.va, with trim/procedure.py run through a model tester. Each shot of the model tester is an AC analysis at the tester's two tones (100 kHz and 400 kHz), so a shot holds no capture or extraction error and no large-signal effect. The procedure is the product's: the nominal shot, a shot with each code moved, the solved codes, the verify shot and its neighbour.

There are 3000 parts, drawn with seed 1 and each from its own stream, all at 25 C, where production trims. Every draw is uniform between its ends, so the corners are as likely as the middle and the shares below describe coverage between the corners, not a production yield.

The amplifier parameters come from the fits at tt, ss_cold and ff_hot at 25 C and both supply ends (build/model/fit/corners): straight between the supply ends, then geometric from tt toward ss_cold or ff_hot along a process position from -1 to +1. Every resistor and capacitor comes from the tt fit instead, because the film and MIM move on their own. The res_high_po film moves every model resistance together by up to 12.5% either way. The MIM film moves every capacitance together from -14.1% to +15.4%, the bank unit's change at ff_hot and ss_cold in the fits. The phase stage's Rin and Rfb move together, so their ratio holds.

Mismatch is drawn at the size that the 30-sample runs of signoff/resmira.toml show (schematic, TIA extracted). Each ladder bit has its own error, 0.0005, 0.0028, 0.0084, 0.0054, 0.037, 0.104 LSB (1 sigma, bit 0 first), which gives a worst step error of about 0.25 LSB over 30 parts as the ladder run did. A bank unit moves by 0.087% (the kit's MIM figure for a 5.28 um unit). The chain's gain moves by 0.2% through the driver's feedback resistor, and C0 moves so that the lag at the nominal codes moves by 0.012 degrees, as the 30-sample runs spread before trim.

Every part's draws, codes and residuals are in trim_stats_e5ad854.csv.

| Residual after trim | Mean | Std | Least | Greatest |
|---|---|---|---|---|
| gain (%) | -0.003 | 0.157 | -0.462 | +0.425 |
| lag (deg) | +0.005 | 0.123 | -0.262 | +0.261 |

| Gain codes | 0 to 7 | 8 to 15 | 16 to 23 | 24 to 31 | 32 to 39 | 40 to 47 | 48 to 55 | 56 to 63 |
|---|---|---|---|---|---|---|---|---|
| parts | 184 | 498 | 507 | 505 | 512 | 513 | 281 | 0 |

| Phase code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| parts | 0 | 0 | 44 | 282 | 441 | 547 | 563 | 395 | 319 | 218 | 124 | 56 | 11 | 0 | 0 | 0 |

## Result

- Trimmed into both windows (gain 1250 ohm +/-0.5%, lag 5.71 +/-0.3 degrees): 3000 of 3000 (100.0%).
- Gain window met: 3000 of 3000 (100.0%). Phase window met: 3000 of 3000 (100.0%).
- Of the 3000 parts whose every shot simulated, 3000 trimmed into both windows.
- Status of every part: trimmed 3000.
- Trimmed with a spare code each way: 3000 of 3000 (100.0%).
- Codes used: gain 3 to 54, phase 2 to 12.

Sources as run (git object ids): model/resmira.va fd383ce95e, model/fit.py 66cc659d4b, model/records.py d2c0e9ba1e.
