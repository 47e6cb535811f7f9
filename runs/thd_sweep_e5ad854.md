# THD against output amplitude, e5ad854

Made by `make thd-sweep` (benches/thd_sweep.py): the thd bench at 1.62 V and each locked corner's
process and temperature, the TIA extracted as signoff/resmira.toml lists it and the other blocks
as schematics, no mismatch samples. The specification's limit of -54 dBc applies at full scale
(0.5 V peak), so larger amplitudes are shown but not judged. Every figure of each point
is in thd_sweep_e5ad854.csv. A commit that ends in -dirty had changes not yet committed.

    signoff sim signoff/resmira.toml thd --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.62 --at out_peak=0.1,0.2,0.3,0.4,0.5,0.6 -j 3 --out build/thd_sweep

| Output (V peak, set) | tt THD (dBc) | ss_cold THD (dBc) | ff_hot THD (dBc) |
|---|---|---|---|
| 0.1 | -94.0 | -92.3 | -95.8 |
| 0.2 | -89.2 | -87.1 | -89.2 |
| 0.3 | -86.2 | -83.0 | -84.3 |
| 0.4 | -83.6 | -80.3 | -79.2 |
| 0.5 | -79.5 | -79.3 | -72.6 |
| 0.6 | -71.4 | -81.2 | -64.2 |

Every run finished, and THD is within the limit at every amplitude up to full scale.
