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

Every whole-chain figure below comes from `signoff run signoff/resmira.toml` at commit
c424e36, which ended SIGNOFF PASS. In every whole-chain row all five blocks (bias, vmid,
TIA, phase stage and driver) are their extracted layouts (Magic, C only, fingers merged),
joined by the hand SPICE top level. Each row holds at every corner that it names (tt
1.8 V 27 C; ss_cold 1.62 V -40 C with resistors and capacitors high; ff_hot 1.98 V 105 C
with them low), over the conditions and mismatch samples in the last column. Gain and
phase are judged after trim at each point's own conditions.

| Row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|
| gain, ohm | 1243.75 to 1256.25 | 1251.8 (least 1248.6) | tt, 25 C, 1.98 V | met, extracted | trim, 25 C, both supply ends |
| phase, deg | 5.41 to 6.01 | 5.557 (greatest 5.782) | ff_hot | met, extracted | trim |
| flatness, dB | at most 0.5 | 0.152 | ff_hot | met, extracted | trim |
| noise, uV rms | at most 180 | 136.6 | ff_hot | met, extracted | noise |
| thd, dBc | at most -54 | -72.6 | ff_hot, 1.62 V | met, extracted | thd, 1.62 V |
| trim_coverage, codes | at least 1 | 1 | ss_cold, 105 C, 1.62 V | met, extracted | trim, 30 samples at -40 C and 105 C |
| supply, mA | at most 3.6 | 2.275 | tt | met, extracted | supply |
| model_agreement, % | -0.5 to 0.5 | -0.0007 (least -0.0001) | ss_cold | met, model against extracted | model |
| drift, % (stretch) | -2 to 2 | +4.46 (least -2.70) | ff_hot, 105 C | unmet, extracted; listed in signoff/pending | drift, -40 C and 105 C |
| psrr, dB (stretch) | at least 40 | 47.0 | ss_cold | met, extracted | psrr |
| offset, mV (stretch) | none | -7.6 to +6.5 | tt, mean and 3 sigma | measured, extracted | offset, 30 samples |
| function_typical, ohm | 1212.5 to 1287.5 | 1252.4 | tt | met, extracted | chain |
| function, ohm | 1050 to 1450 | 1140.0 (greatest 1351.3) | ff_hot | met, extracted | chain |
| tia_stability, deg | at least 45 | 60.8 | ff_hot | met, extracted | stability, codes 0, 34, 63 |
| phase_stability, deg | at least 45 | 75.3 | ff_hot | met, extracted | stability, codes 0, 7, 15 |
| driver_stability, deg | at least 45 | 51.5 | ff_hot | met, extracted | stability |
| startup, us | at most 50 | 11.2 | ss_cold | met, extracted | startup, 10 us ramp |
| ladder_dnl, LSB | at most 0.5 | 0.240 | tt, sample 27 | met, extracted | ladder, 30 samples |
| trim_spare_25c, codes (own row) | at least 1 | 2 | ss_cold, 25 C, 1.62 V | met, extracted | trim, 25 C, both supply ends |
| trim_spare_fast, codes (own row) | at least 1 | 2 | ff_hot, 25 C, 1.62 V | met, extracted | trim, 30 samples |
| source_stability, deg (own row) | at least 45 | 50.5 | ff_hot | met, extracted TIA alone | source, input open and 0, 22, 100, 330 pF |

signoff/resmira.toml catches both planted circuit faults, each now the same slip in a
schematic and in its block's layout script: the vmid_tia filter caps moved onto vmid
(noise row) and the bank's units at half area (phase row). The trims of that run use
gain codes 2 (ff, 25 C) to 62 (ss, 105 C, worst of 30 samples) and phase codes 1 (ss,
105 C) to 13 (ff, 25 C, worst of 30), so every trimmed point keeps a spare code each way.

Each drawn block and the assembled core have a configuration of their own, each ending
SIGNOFF PASS: DRC clean in KLayout's deck and in Magic's full rules, LVS matched, and one
row on the extracted block alone (runs at 0d661fc, the core's at c424e36):

| Configuration | LVS | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| tia.toml | 115 devices, 13 ports | tia_stability (tia_loop), deg | at least 45 | 57.0 | ff_hot, code 63 |
| phase.toml | 81 devices, 11 ports | phase_loop, deg | at least 45 | 74.7 | ff_hot, bank code 0 |
| driver.toml | 46 devices, 8 ports | driver_loop, deg | at least 45 | 50.4 | ss_cold |
| bias.toml | 27 devices, 5 ports | bias_startup, us | at most 50 | 11.1 | ss_cold |
| vmid.toml | 62 devices, 4 ports | vmid_settle (vmid_tia within 1%), ms | at most 50 | 37.8 | ss_cold |
| core.toml | 331 devices, 26 ports, LEF checked | function_typical on the whole extraction, ohm | 1212.5 to 1287.5 | 1252.4 | tt |

tia.toml and phase.toml each catch a planted layout fault by LVS (a pair finger on the
wrong gate; a bank unit on the wrong bit). signoff/pending lists what is still open: the
drift stretch row and one crossed corner. Crossed corners, outside CI, are in
runs/crossed.md (`make crossed` at 8a63ef7, every block extracted); one of them, ss
with resistors and capacitors low, runs out of gain codes.

Resmira has no logic (the trim bits are static pins), so there is no RTL, digital
flow or logic fault.

## Blocks

| Block | Schematic | Layout | Ports |
|---|---|---|---|
| bias | xschem/bias.sch | layout/bias.tcl | vdd vss ib_tia ib_ph ib_drv |
| vmid | xschem/vmid.sch | layout/vmid.tcl | vdd vss vmid vmid_tia |
| tia | xschem/tia.sch (tia_ota.sch, tia_ladder.sch) | layout/tia.tcl | vdd vss ib vmid_tia inn out fb g5 g4 g3 g2 g1 g0 |
| phase | xschem/phase.sch (amp, capbank) | layout/phase.tcl | vdd vss ib vmid in out fb p3 p2 p1 p0 |
| driver | xschem/driver.sch (amp) | layout/driver.tcl | vdd vss ib vmid in drv fb out |
| amp | xschem/amp.sch | layout/amp.tcl, placed by phase and driver | vdd vss ib inp inn out |
| capbank | xschem/capbank.sch | inside layout/phase.tcl | a b well vss p3 p2 p1 p0 |
| resmira_core | spice/resmira.spice | layout/core.tcl | vdd vss iin tia_out tia_fb ph_out ph_fb drv drv_fb out g5..g0 p3..p0 bias_tia ib_tia bias_ph ib_ph bias_drv ib_drv |
| resmira | spice/resmira.spice, symbol xschem/resmira.sym | | vdd vss iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 |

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

![Core layout](doc/core_layout.png)

Every block is drawn by a short Magic script of its own from the kit's PCells, and
layout/core.tcl assembles them into resmira_core, 960.9 x 877.0 um (0.843 mm2). The
TIA sits at the bottom left with the phase stage above it, and vmid at the bottom right
with the driver and the bias above it. Straight named wires join them in three channels:
metal 2 across, metal 3 along the channels, over a supply grid of metal 4 trunks down
each channel and metal 5 rails along the core's bottom (vss) and top (vdd) edges.
tia_out climbs the left channel into the phase stage's input plate, and vmid_tia runs
under the TIA from vmid's pad and up to the TIA's pin. vmid_tia and inn stay 10 um or
more from tia_out's column, with the TIA's static ib line between their pins, and drv
leaves at the far right edge. Each block's script records its ports' places in its
build folder (pins.tcl), and the core's script reads them, so a block can change without
the core's script being edited. Magic writes the core's LEF with `lef write -hide`
(build/layout/resmira_core/resmira_core.lef), and xschem/resmira.sym places the macro's
netlist (build/xschem/resmira.spice, every level in one file) in a user's schematic.

| Block | Script | Size (um) | Matching |
|---|---|---|---|
| tia | layout/tia.tcl | 551.6 x 327.5 | pair in four 16-finger ABBABAAB blocks with dummies; 68 ladder units in one mirrored row with two dummies each end; Cf 5 x 4 and C_in 7 x 6 stacked MIM arrays |
| phase | layout/phase.tcl | 549.7 x 440.8 | Rin and Rfb in one row of res_high_po_1p41 units, ABBA with two dummies each end; C0 and the bank's units in one 5 x 5 common-centroid array in a ring of dummies; Cin 9 x 14 stacked MIM units |
| driver | layout/driver.tcl | 222.6 x 117.3 | Rin and Rf as eight res_high_po_5p73 units each, ABBAABBA twice between dummies |
| amp (in phase and driver) | layout/amp.tcl | 215.6 x 56.0 | pair in one 16-finger ABBABAAB block with a dummy each end |
| bias | layout/bias.tcl | 264.6 x 65.1 | M3 to M7 as one 20-finger device with mirrored drains, MC3 to MC7 in the same order, the M2 bank in two halves about M1, dummies at the ends |
| vmid | layout/vmid.tcl | 316.3 x 638.6 | divider halves interleaved in one ring with dummies; 50 units of the 30 Mohm section in one ring; C1 under C2 and C3 under C4 stacked |
| resmira_core | layout/core.tcl | 960.9 x 877.0 | |

Each block and the core are extracted flat with C only (layout/extract.tcl), and
layout/merge.py joins each device's parallel fingers while keeping every node's junction
area, which made each trim shot five times faster than one device a finger for the same
loop margin within 0.02 degrees. Extracted, the core carries 58.9 pF of wiring and
plate-overlap capacitance, 1.0 pF more than its five blocks alone, and its
function_typical (1252.4 ohm at tt) equals that of the chain on the five block
extractions. doc/core_layout.png is written by layout/plot.py from the core's GDS. No
GDS, LEF or extraction is committed; `make layout` builds them.

## Model

model/resmira.va is a Verilog-A model of the bench coil and the front end for OpenVAF,
with the pins of resmira. Its amplifiers are RC sections with A0, two poles, a slew
limit, an input floor, an output resistance and clip lines near the rails; the ladder and bank are
tables per bit; the TIA input, vmid_tia and the phase stage's resistors carry noise.
The model bench (model/fit.py) fits every parameter from block simulations at the
corner, C_in and the amplifiers' output resistance and slew among them, and then runs
model and transistors side by side, the transistors being the five extracted blocks: at
100 kHz the gain agrees within 0.001% and the lag within 0.003 degrees at every corner,
the output noise within 2.8%, and the recovery from a fivefold overload within 1.6 us
(signoff run at c424e36). The long records run on the model, outside CI, and are kept
in runs/. They were made at e5ad854, when only the TIA was drawn, and have not been
made again since:

| Record | Target | Result |
|---|---|---|
| 20 kHz PWM ripple, 12 ms | `make pwm` | +0.19% and +0.05 degrees against the ideal at 100 kHz; gain within 0.14 dB over 20 to 200 kHz (runs/pwm_e5ad854.md) |
| Power-up with a full-scale input | `make powerup` | within 0.5% of the settled transimpedance from 45.9 ms at tt (runs/powerup_e5ad854.md) |
| Trim statistics, 3000 parts at 25 C | `make trim-stats` | all trimmed into both windows with a spare code each way; gain codes 3 to 54, phase codes 2 to 12 (runs/trim_stats_e5ad854.md) |

Records that do not run on the model, also outside CI: `make crossed` (runs/crossed.md,
at 8a63ef7 with every block extracted), and `make sources` (runs/sources_e5ad854.md) and
`make thd-sweep` (runs/thd_sweep_e5ad854.md), both at e5ad854 with the TIA extracted and
the other blocks as schematics.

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
make layout   # draws and extracts every block and the core, with its LEF, into build/layout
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
On a clean clone at 70a8e99, .ci/run (which calls `make test`) took 23.5 minutes and 132
CPU-minutes (user plus sys) on 8 cores; the whole chain's configuration took 110 of them.

Design notes, with every attempt that missed a target, are in doc/design_notes.rst;
the design review's findings and the runs that cover them are in doc/design_review.rst.
