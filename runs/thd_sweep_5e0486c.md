# THD against output amplitude, 5e0486c

Made by `make thd-sweep` (benches/thd_sweep.py): the thd bench at 1.62 V and each locked corner's
process and temperature, the TIA extracted as signoff/resmira.toml lists it and the other blocks
as schematics, no mismatch samples. The specification's limit of -54 dBc applies at full scale
(0.5 V peak), so larger amplitudes are shown but not judged. Every figure of each point
is in thd_sweep_5e0486c.csv. A commit that ends in -dirty had changes not yet committed.

    signoff sim signoff/resmira.toml thd --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.62 --at out_peak=0.1,0.2,0.3,0.4,0.5,0.6 -j 8 --out build/thd_sweep

| Output (V peak, set) | tt THD (dBc) | ss_cold THD (dBc) | ff_hot THD (dBc) |
|---|---|---|---|
| 0.1 | -81.2 | -77.5 | -85.2 |
| 0.2 | -75.2 | -72.1 | -78.8 |
| 0.3 | -71.7 | -69.5 | -74.7 |
| 0.4 | -69.2 | -67.9 | -70.7 |
| 0.5 | -66.3 | -66.6 | -65.8 |
| 0.6 | -61.2 | -63.9 | -59.1 |

Every run finished, and THD is within the limit at every amplitude up to full scale.
