# Resmira

Resmira is a Rogowski-coil current-sense front end on SKY130 for inverter and
ultrasonic-drive controllers. The coil drives a virtual ground, so its own inductance
integrates di/dt and no integrator is needed. A TIA with a trimmed res_high_po ladder
sets the transimpedance to 1250 ohm, a band-pass phase stage with a trimmed MIM bank
sets 5.71 degrees of lag at 100 kHz to match the companion voltage channel, and an
inverting driver with an anti-alias pole feeds the ADC's 2 pF. It runs from one supply
of 1.62 to 1.98 V over -40 to 105 C and draws 2.3 mA.

```
 i_p --> coil 1:1000          47 uF          tia                phase               driver         R_aa
 (bench) 50 uH, 1 ohm, 100 pF --||-- iin --> [ OTA + ladder ] -+-> [ HP in, RC fb ] -+-> [ x(-1) ] -+-/\/\--+--> out
                                              g5..g0            |   p3..p0 (bank)   |              |        |
                                 C_in 139 pF  Cf 32 pF          tia_out             ph_out         drv    C_aa + ADC 2 pF
 bias --> 10 uA to each amplifier     vmid --> phase, driver     vmid_tia (30 Mohm, 200 pF) --> TIA only
```

The transimpedance is H = V(out) / (I_p / 1000) with the bench coil between the primary
current and the input, and the lag is 180 degrees less the phase of H. Both include the
coil's own corner and the current that the coil loses into the TIA's input impedance,
and the production trim calibrates both.

## Results

Every figure below comes from `make test` at commit 8aa3dcc, which runs pytest and
`signoff run` on signoff/resmira.toml and signoff/tia.toml; both end SIGNOFF PASS. In
every whole-chain row the TIA is its extracted layout (Magic, C only) and the other
blocks are their xschem schematics with estimated wire loads; the tool's table calls
such a mixed run "on the schematic". Each row holds at every corner that it names (tt 1.8 V 27 C; ss_cold 1.62 V
-40 C with resistors and capacitors high; ff_hot 1.98 V 105 C with them low), over the
conditions and mismatch samples in the last column. Gain and phase are judged after trim
at each point's own conditions.

| Row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|
| gain, ohm | 1243.75 to 1256.25 | 1251.8 (least 1248.3) | tt, 25 C, 1.98 V | met, extracted TIA | trim, 25 C, both supply ends |
| phase, deg | 5.41 to 6.01 | 5.849 (least 5.680) | ss_cold | met, extracted TIA | trim |
| flatness, dB | at most 0.5 | 0.162 | ff_hot | met, extracted TIA | trim |
| noise, uV rms | at most 180 | 137.0 | ff_hot | met, extracted TIA | noise |
| thd, dBc | at most -54 | -72.6 | ff_hot, 1.62 V | met, extracted TIA | thd, 1.62 V |
| trim_coverage, codes | at least 1 | 1 | ss_cold, 105 C, 1.62 V | met, extracted TIA | trim, 30 samples at -40 C and 105 C |
| supply, mA | at most 3.6 | 2.275 | tt | met, extracted TIA | supply |
| model_agreement, % | -0.5 to 0.5 | +0.0012 (least 0.0000) | ss_cold | met, model against extracted TIA | model |
| drift, % (stretch) | -2 to 2 | +4.46 (least -2.70) | ff_hot, 105 C | unmet, extracted TIA; listed in signoff/pending | drift, -40 C and 105 C |
| psrr, dB (stretch) | at least 40 | 46.4 | ss_cold | met, extracted TIA | psrr |
| offset, mV (stretch) | none | -9.3 to +8.5 | tt, mean and 3 sigma | measured, extracted TIA | offset, 30 samples |
| function_typical, ohm | 1212.5 to 1287.5 | 1252.4 | tt | met, extracted TIA | chain |
| function, ohm | 1050 to 1450 | 1140.1 (greatest 1350.9) | ff_hot | met, extracted TIA | chain |
| tia_stability, deg | at least 45 | 61.1 | ff_hot | met, extracted TIA | stability, codes 0, 34, 63 |
| phase_stability, deg | at least 45 | 75.1 | ff_hot | met, extracted TIA | stability, codes 0, 7, 15 |
| driver_stability, deg | at least 45 | 52.8 | ff_hot | met, extracted TIA | stability |
| startup, us | at most 50 | 11.0 | ss_cold | met, extracted TIA | startup, 10 us ramp |
| ladder_dnl, LSB | at most 0.5 | 0.287 | tt, sample 18 | met, extracted TIA | ladder, 30 samples |
| trim_spare_25c, codes (own row) | at least 1 | 1 | ss_cold, 25 C | met, extracted TIA | trim, 25 C, both supply ends |
| trim_spare_fast, codes (own row) | at least 1 | 1 | ff_hot, 25 C, 1.62 V | met, extracted TIA | trim, 30 samples |
| source_stability, deg (own row) | at least 45 | 50.5 | ff_hot, 0 pF, code 63 | met, extracted TIA alone | source, input open and 0, 22, 100, 330 pF |
| tia: tia_stability, deg | at least 45 | 57.1 | ff_hot, code 63 | met, extracted TIA alone | tia_loop, codes 0, 34, 63 |

signoff/resmira.toml ends SIGNOFF PASS, with both planted circuit faults caught (the
vmid_tia filter caps moved onto vmid, by the noise row; the bank's units at half area,
by the phase row). signoff/tia.toml ends SIGNOFF PASS: DRC clean in KLayout's deck and
in Magic's full rules, LVS matched (115 devices, 13 ports), and its planted fault
caught. signoff/pending lists what is still open: the drift stretch row and one crossed
corner.

The trims of that run use gain codes 2 (ff, 25 C, worst of 30 samples) to 62 (ss,
105 C, worst of 30) and phase codes 1 (ss, 25 C and 105 C) to 14 (ff, 25 C, worst of
30), so every trimmed point keeps a spare code each way. The TIA stays stable with its
input open and with any coil of 0 to 330 pF of self-capacitance (row source_stability),
and `make sources` records 470 pF and 1 nF (runs/sources_e5ad854.md). Crossed corners,
outside CI, are in runs/crossed.md (`make crossed`); one of them, ss with resistors and
capacitors low, runs out of gain codes and is listed in signoff/pending.

Resmira has no logic (the trim bits are static pins), so there is no RTL, digital
flow or logic fault.

## Blocks

| Block | File | Ports |
|---|---|---|
| bias | xschem/bias.sch, drawn by layout/bias.tcl | vdd vss ib_tia ib_ph ib_drv |
| vmid | xschem/vmid.sch, drawn by layout/vmid.tcl | vdd vss vmid vmid_tia |
| tia | xschem/tia.sch (tia_ota.sch, tia_ladder.sch), drawn by layout/tia.tcl | vdd vss ib vmid_tia inn out fb g5 g4 g3 g2 g1 g0 |
| amp | xschem/amp.sch | vdd vss ib inp inn out |
| capbank | xschem/capbank.sch, inside phase | a b well vss p3 p2 p1 p0 |
| phase | xschem/phase.sch (amp, capbank), drawn by layout/phase.tcl | vdd vss ib vmid in out fb p3 p2 p1 p0 |
| driver | spice/driver.spice | vdd vss ib vmid in drv fb out |
| amp | xschem/amp.sch, drawn by layout/amp.tcl | vdd vss ib inp inn out |
| capbank | xschem/capbank.sch | a b well vss p3 p2 p1 p0 |
| phase | spice/phase.spice | vdd vss ib vmid in out fb p3 p2 p1 p0 |
| driver | xschem/driver.sch (amp inside), drawn by layout/driver.tcl | vdd vss ib vmid in drv fb out |
| resmira_core | spice/resmira.spice | vdd vss iin tia_out tia_fb ph_out ph_fb drv drv_fb out g5..g0 p3..p0 bias_tia ib_tia bias_ph ib_ph bias_drv ib_drv |
| resmira | spice/resmira.spice | vdd vss iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 |

The trim pins are static. g5..g0 are active high, and a high bit adds its branch's
conductance to the ladder, so a higher gain code gives less gain. p3..p0 are active
low, and a low bit switches its units onto the phase stage's virtual ground, so the
phase code (units switched in) is 15 less the pin value. The nominal codes at the
typical corner are gain 28 and phase 6 (benches/codes.spice). resmira_core brings out
each amplifier output and its feedback return, and each bias output and the amplifier
input that it feeds, and resmira joins them, so the chain, the trim, the stability
bench's probes and the start-up bench's ammeters all see one netlist. The bank's well
port takes vmid in the phase stage, so its switch wells sit at their sources' level.

## Layout

![TIA layout](doc/tia_layout.png)

layout/tia.tcl draws the TIA cell (OTA, gain ladder, Cf and C_in, 549.4 x 327.5 um) from
the kit's own PCells in Magic. The input pair is four 16-finger blocks in an ABBABAAB
pattern by finger pairs, each with its own tap ring and a dummy at each end; the 68
ladder units stand in one mirrored row with two dummies at each end and each switch over
its branch; Cf is a 5 x 4 array of MIM units away from the pair. C_in is 7 x 6 stacked
units, each cap_mim_m3_2 over a cap_mim_m3_1, so inn is the metal 4 between vss plates on
metal 3 and metal 5, returned to the TIA's own vss rail. For simulation,
layout/extract.tcl extracts the flattened cell with C only, and layout/merge.py joins
each device's parallel fingers while keeping every node's junction area, which made
each trim shot five times faster than one device a finger for the same loop margin
within 0.02 degrees. The picture is written by layout/plot.py from build/layout/tia/tia.gds.

layout/bias.tcl draws the bias (264.6 x 65.1 um) in a pfet row and an nfet row with a
channel of tracks between them. M3 to M7 form one 20-finger device with mirrored drain
stripes, MC3 to MC7 ten single fingers in the same order, and the M2 bank two halves
about M1, each group with a dummy at each end. R1 to R3 lie on their sides beside the
nfet row. layout/vmid.tcl draws the reference (316.3 x 638.6 um). Its 30 Mohm section
is one ring of 50 units joined in series, the divider's halves are interleaved in one
ring with two dummies at each end, and C1 under C2 and C3 under C4 are stacked MIM
arrays. Each block has its own configuration (signoff/bias.toml, signoff/vmid.toml)
with one row on the block alone, and signoff/resmira.toml simulates both extractions in
the chain. In both cells vdd and vss are metal 3 rails across the full width, and every
other port is a 2.4 um metal 3 pad on the cell's edge. The bias's box starts at
(-0.5, -3.2) and the reference's at (0, 0).

| Cell | Port | Position (um, cell coordinates) |
|---|---|---|
| bias | ib_tia, ib_ph, ib_drv | (262.87, 29.3), (262.87, 32.5), (262.87, 35.7), right edge |
| bias | vdd, vss | rails at y 58.69 to 61.89 and -3.2 to 0 |
| vmid | vmid, vmid_tia | (1.2, 10.5), (1.2, 6.5), left edge |
| vmid | vdd, vss | rails at y 634.62 to 638.62 and 0 to 4 |

layout/phase.tcl draws the phase stage (549.7 x 440.8 um, most of it Cin) with the amp
from layout/amp.tcl. Cin is 9 x 14 stacked units with cin on the shared metal 4 between
plates of in. Rin and Rfb are one row of 20 res_high_po_1p41 units, ABBA by units with
two dummies at each end. C0 and the bank's units form a 5 x 5 common-centroid array in a
ring of dummies, and the bank's switches stand in a row below it. signoff/phase.toml
holds the cell to DRC, LVS and phase_loop (its loop margin at bank codes 0, 7 and 15
with a TIA-like source and the driver's input as load), and resmira.toml simulates its
extraction. doc/design_notes.rst has the details.
layout/amp.tcl draws the amplifier as its own cell, which the phase stage and the driver
place. Its pair is one 16-finger ABBABAAB block with a dummy at each end, and its ports
sit on pads at the cell's edge. layout/driver.tcl places it over one row of the driver's
Rin and Rf units (eight res_high_po_5p73 units each, interdigitated ABBAABBA twice between
two dummies at each end), with R_aa and C_aa beside the row. Every driver port is a pad
at the cell's edge, and vdd and vss run as metal 3 rails along its top and bottom.
signoff/driver.toml holds the drawn driver to DRC, LVS and one row of its own,
driver_loop (the loop's phase margin with R_aa and 2 pF at out).

## Model

model/resmira.va is a Verilog-A model of the bench coil and the front end for OpenVAF,
with the pins of resmira. Its amplifiers are RC sections with A0, two poles, a slew
limit, an input floor, an output resistance and clip lines near the rails; the ladder and bank are
tables per bit; the TIA input, vmid_tia and the phase stage's resistors carry noise.
The model bench (model/fit.py) fits every parameter from block simulations at the
corner, C_in and the amplifiers' output resistance and slew among them, and then runs
model and transistors side by side: at 100 kHz the gain agrees within 0.002% and the lag
within 0.002 degrees at every corner (make test at 8aa3dcc), the output noise within
1.5%, and the recovery from a fivefold overload within 1.5 us. The long records run on
the model, outside CI, and are kept in runs/:

| Record | Target | Result |
|---|---|---|
| 20 kHz PWM ripple, 12 ms | `make pwm` | +0.19% and +0.05 degrees against the ideal at 100 kHz; gain within 0.14 dB over 20 to 200 kHz (runs/pwm_e5ad854.md) |
| Power-up with a full-scale input | `make powerup` | within 0.5% of the settled transimpedance from 45.9 ms at tt (runs/powerup_e5ad854.md) |
| Trim statistics, 3000 parts at 25 C | `make trim-stats` | all trimmed into both windows with a spare code each way; gain codes 3 to 54, phase codes 2 to 12 (runs/trim_stats_e5ad854.md) |

Records that do not run on the model, also outside CI: `make crossed` (runs/crossed.md),
`make sources` (runs/sources_e5ad854.md) and `make thd-sweep` (runs/thd_sweep_e5ad854.md),
all at e5ad854, whose circuits are those of the make test run.

doc/datasheet.rst has the curves, drawn by `make plots`.

## Trim

The tester in trim/ puts 0.2 A at 100 kHz and 0.1 A at 400 kHz into the primary, starting
at a zero crossing, and fits both tones with an offset and a slope over five cycles
from 20 us on. It takes a shot at the nominal codes and one with each code moved, fits
1/H in the gain code and the phase-stage pole in bank capacitance, solves both codes in
one pass, and verifies the result together with the neighbouring phase code. The trim
record (JSON) holds the conditions, the codes, the gain and phase before and after, each
shot and a status. A phase code that saturates keeps the gain result and says so.

## Using it

```
make layout   # draws and extracts the TIA into build/layout
make trim     # trims one simulated part at the typical corner and prints its record
make test     # pytest, then signoff on every configuration in signoff/
make crossed  # outside CI: crossed corners, recorded in runs/crossed.md
make sources  # outside CI: coils of 470 pF and 1 nF and the open input's settling, into runs/
make model    # compiles the Verilog-A model into build/model
make pwm      # outside CI: long records on the model, into runs/ (also powerup, trim-stats)
make thd-sweep  # outside CI: THD against amplitude, into runs/
make plots    # datasheet figures from build/signoff/resmira and runs/, into doc/
```

The project needs `signoff`, the sign-off command installed on the chip machines,
with ngspice 45, xschem 3.4.7, Magic 8.3, OpenVAF and the SKY130 kit under PDK_ROOT. Only a
last line of SIGNOFF PASS means signed off. Both targets make their own Python environment in
build/venv from requirements.txt (numpy, scipy, matplotlib, pytest) and their own
$HOME/.xschem.
`make test` took 15.5 minutes on 8 cores at 8aa3dcc.

Design notes, with every attempt that missed a target, are in doc/design_notes.rst;
the design review's findings and the runs that cover them are in doc/design_review.rst.
