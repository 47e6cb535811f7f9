# Power-up on the model, e5ad854

Made by `make powerup` (model/records.py powerup) on the Verilog-A model, model/resmira.va, with the parameters that model/fit.py fitted at tt. The card is build/model/fit/tt/spec/model/tt/resmira_model.spice, fitted at 1.8 V and 27 C, and the trim pins are at the nominal codes (gain 28, phase 6).

The supply ramps from 0 V to 1.8 V in 10 us through 0.5 ohm, as in benches/startup.sp, and every node starts at 0 V (uic), the 47 uF included. A full-scale primary current (0.4 A peak at 100 kHz) runs from the start. The transient runs 100 ms with a fixed maximum step of 100 ns. The transimpedance is fitted over each run of 10 cycles (100 us) with an offset and a slope, as the tester fits its tones, and the settled value is the mean over the last 10 ms.

The first 100 us are also run on the transistors with the same ramp and current, from the header and netlist that the tt fit left in build/model/fit/tt/spec/model/tt (TIA extracted, other blocks schematic), and the model again on the same 20 ns grid. The table gives the model less the transistors at each node, split at 20 us: the ramp and the bias start-up come before it, and the model has no bias of its own.

| Node | Largest to 20 us (mV) | Largest after 20 us (mV) | RMS over 100 us (mV) |
|---|---|---|---|
| out | 740.0 | 241.6 | 109.0 |
| tia_out | 551.8 | 3.3 | 131.3 |
| vmid_tia | 1.2 | 2.3 | 1.3 |

## Result

- The settled transimpedance is 1252.3 ohm with 5.766 degrees of lag, and it spreads by 0.0000% over the last 10 ms: settled before the end of the run is met.
- The output is within 0.5% of its settled transimpedance from 45.9 ms after the start of the ramp (about 45 ms planned).
- Over the first 100 us the model's output differs from the transistors' by at most 740.0 mV (at 8.1 us) and by 109.0 mV rms, against a full-scale output of 0.5 V peak. After 20 us the largest difference is 241.6 mV. No limit is set for this comparison.
- From 50 to 100 us the TIA output spans 0.533 to 0.534 V on the transistors and 0.531 to 0.532 V on the model, while vmid_tia stays below 6 mV on both.

Sources as run (git object ids): model/resmira.va fd383ce95e, model/fit.py 66cc659d4b, model/records.py d2c0e9ba1e.
