Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete
cases through it by arithmetic and from the kit's model cards, and every finding
below was folded into the plan before the first cut. The last column names the
test or sign-off run that shows the fix, with the figure that run gave. Sign-off
figures come from ``make test`` at commit da9eb7e, on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 3 18 8 24 22 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The mid-rail filter corner was 4 kHz, not 4 Hz
     - serious
     - 1 Mohm and 40 pF is 40 us; the divider's 129 nV/rtHz times the TIA's noise
       gain of 199 at 20 kHz gives about 415 uV rms against 180, and about 2 dB of
       supply rejection at 100 kHz
     - A second RC section (30 Mohm, 200 pF) feeds the TIA alone as vmid_tia
     - noise bench at every corner prints each block's share: vmid_tia gives
       19.1 uV at tt (16.2 at ss_cold, 21.3 at ff_hot) against 15 planned, and
       the total is 142 uV at worst against 180; psrr bench (stretch, 21.8 dB)
   * - 2
     - The bank's off units parked on vmid closed a loop through the TIA
     - serious
     - Up to 0.7 pF from the phase-stage output into vmid, amplified by the TIA's
       noise gain (about 1250 at the 3.3 kHz coil resonance), gives a loop gain of
       about 2.5 at 0 degrees near 1.5 kHz
     - Off units go to vss; vmid_tia is loaded by nothing but the TIA
     - chain transient at every corner: what the tones leave is 0.057, 0.047 and
       0.100% of the fundamental at tt, ss_cold and ff_hot, so nothing oscillates;
       stability bench, phase_pm_deg of 95.4 degrees at worst (bank codes 0, 7, 15)
   * - 3
     - The gain ladder's reach was budgeted from the wrong figures
     - serious
     - Reach of 1.347 against a need of 1.35 to 1.38 with the old figures
     - Ladder linear in conductance with a 0.5% step at the nominal code (reach
       about 1.38); Rin in res_generic_po, 1 um or wider
     - trim records: the gain row's six points use gain codes 14 (ff, 25 C) to 43
       (ss, 25 C) and trim_coverage's 60 trims use 40 to 49, so 14 codes stay spare
       at each end; ladder bench: reach 1.376, step 0.598% at code 0 and 0.436% at
       code 63
   * - 4
     - The phase bank could not reach the fast corner at 25 C
     - serious
     - At ff and 25 C the stage needs 1.46 Cnom and the bank stopped at 1.38, so the
       phase landed at 5.2 to 5.4 degrees
     - C0 of ten unit cells plus a bank of 15 units; A0 of 80 dB or more; verify
       measures the neighbouring code
     - trim records of the gain row at ff, 25 C: 5.768 degrees at 1.62 V and 5.754
       at 1.98 V, both at phase code 15 (design notes, phase stage and bank)
   * - 5
     - A solve linear in H misses on a conductance ladder
     - serious
     - From the nominal code a straight-line solve lands 1.5 to 4 codes off at ff
       and 25 C
     - Sensitivity shots fitted in 1/H, the bank in capacitance; verify with the
       neighbouring code
     - tests/test_procedure.py: on a synthetic conductance ladder and bank at both
       ends of each range the gain code lands within half a step; gain row, 1248.2
       to 1252.6 ohm at its six points
   * - 6
     - The ladder bench had no DC path
     - serious
     - DC through the coupled coil and the 47 uF is 0/0 at every code
     - Each code is measured by a 100 kHz AC analysis through the coil
     - ladder bench (benches/ladder.sp), 64 AC points at 100 kHz through the coil;
       0.20 LSB at worst over 30 samples
   * - 7
     - Cf did not set the TIA's phase margin at the worst gain code
     - serious
     - ff and 105 C at code 63: crossover at 15 to 20 MHz where the feedback factor
       lags 33 to 35 degrees
     - Cf pole between 5 and 8 MHz chosen at the worst code; second pole of 60 MHz
       or more
     - stability bench, tia_pm_deg at gain codes 0, 34 and 63 at every corner:
       66.0 degrees at worst (ff_hot, code 63)
   * - 8
     - A linear model gets power-up wrong by two orders of magnitude
     - serious
     - A model with linear amplifiers rings the coil loop and settles in under 1 ms,
       against about 45 ms
     - The model's amplifiers clip near the rails and slew (a current limit at the
       output stalled the operating point), with an input floor; checked against a
       transistor transient of an overloaded TIA
     - model bench at every corner (make test at 8aa3dcc): after three cycles at five
       times full scale through the coil, the output is back at rest after 55.8 to
       56.7 us on the transistors and 57.3 to 58.0 us on the model; ``make powerup``
       (runs/powerup_e5ad854.md): within 0.5% from 45.9 ms at tt
   * - 9
     - The driver had no fb port
     - minor
     - Its loop closed inside the block, so no probe could reach it
     - Ports drv, fb and out, with R_aa after the join
     - stability bench, driver_pm_deg: 69.3 degrees at worst (ff_hot)
   * - 10
     - The TIA swings past the stated headroom
     - minor
     - For 0.5 V at the output the TIA swings 0.52 to 0.55 V peak at 1.62 V
     - Output stage sized for 0.55 V peak at 1.62 V
     - thd bench at 1.62 V at every corner: -66.2 dBc at worst
   * - 11
     - The resistor temperature figures were wrong
     - minor
     - -2.85% at -40 C and +4.7% at 105 C against 27 C, not -3.3% and +4.1%
     - Plan figures corrected
     - drift bench (stretch): 0.01 to 1.73% over -40 and 105 C
   * - 12
     - A narrow Rin mismatches by 0.56%
     - minor
     - 30 samples of a 0.35 um res_generic_po spread by about 1.2%
     - Rin 1 um or wider
     - trim_coverage (30 samples): every sample trimmed, one spare code at least
   * - 13
     - The zero-crossing start excites the coil loop more than stated
     - minor
     - The coil loop starts at about 5% of the signal
     - Fit offset and slope over five cycles from 20 us on
     - tests/test_extract.py (offset and slope); each trim shot records its fit
       residual, 0.06% of the tones at tt

Review of the first cut
-----------------------

The first cut was then read as netlists and results, together with two cases from a
second reading of the plan, and each case was checked against the kit's model cards.
Unless a line says otherwise, figures come from ``make test`` on the tree of commit
d6ac542, where every whole-chain row simulates the extracted TIA beside the schematics
of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 3 18 8 24 22 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The gain rested on two resistor films
     - serious
     - The kit's corners move res_high_po and res_generic_po together, but on silicon
       they spread apart (res_generic_po 44.0 to 55.8 ohm/sq beside res_high_po's
       12.5%). A part with res_high_po high and res_generic_po low needs about 1.39
       times the nominal conductance, and the reverse about 0.69: a reach of 2.0
       against the ladder's 1.39
     - Rin moves to res_high_po_0p35, ten 20 kohm units in one array with Rfb's ten,
       so the phase stage's gain is a ratio of one film
     - gain row: 1249.1 to 1252.2 ohm at the six 25 C points; trim_coverage: 60
       trims at ss, 1.62 V, every one with a spare code. The drift stretch row now
       reads -2.72 and +4.45% (listed in signoff/pending)
   * - 15
     - Rin's capacitance to substrate took the bank's margin
     - serious
     - 200 kohm of 1 um res_generic_po is about 4,150 um2, near 0.9 pF to substrate,
       and lagged about 1 degree at the slow corner; the first cut absorbed it by
       cutting C0 to seven units, leaving ss at 105 C on phase code 1 and ff at 25 C
       on code 15
     - Rin in narrow res_high_po, whose model carries its own capacitance; C0 and the
       bank unit resized together (finding 20)
     - phase row: 5.703 to 5.737 degrees; the 30 samples at ss and 105 C solve phase
       codes 0.98 to 1.11 and trim to code 1
   * - 16
     - Drawn resistors must use the kit's widths
     - serious
     - The ladder units and the TIA's nulling resistors were 2 um wide, and the
       driver's and the amp's resistors 1 um; the PCell draws res_high_po at 0.35,
       0.69, 1.41, 2.85 and 5.73 um only, and Magic extracts those names
     - Ladder units, nulling resistors, the driver's three resistors and the amp's
       nulling resistor are res_high_po_1p41; Rin and Rfb res_high_po_0p35
     - lvs in signoff/tia.toml: 109 devices and 13 ports match
   * - 17
     - The stability bench kept its own copy of the top level
     - minor
     - A change to spice/resmira.spice would not reach benches/stability.sp
     - resmira_core brings out every amplifier output and feedback return; resmira
       joins them, and the stability bench probes the core
     - chain, trim and stability all instantiate resmira_core; stability rows 62.4,
       84.2 and 68.9 degrees at worst
   * - 18
     - PSRR is set by the amplifiers, and which one was not known
     - minor
     - 21.8 dB at 100 kHz against the stretch 40; vmid rejects the ripple by 51 to
       57 dB
     - benches/psrr_split.sp feeds every block apart: the TIA's own supply gives 20.0
       to 20.4 dB, the phase stage 37 to 39 dB and the rest 46 dB or more. Work on it
       waits until every part of the specification is built
     - psrr_split (``signoff sim``, schematic TIA); psrr stretch row 19.8 dB (listed
       in signoff/pending)
   * - 19
     - One film pushes the gain ladder off its slow end
     - serious
     - The first cut's trims used gain codes 14 to 49; one film adds about 4% at ss
       and 3% at 105 C, which puts ss at 105 C near code 64
     - Ladder unit res_high_po_1p41 x 32.0 um, nominal code 28, budgeted from trim
       records at ff, 25 C and the worst sample at ss, 105 C. The review's code 22 left
       ff at 25 C below code 0 (design notes)
     - gain codes 2 at ff, 25 C (solved 1.94 and 2.23) to 61 at ss, 105 C (worst of
       30, solved 61.30); trim_spare_25c: 2 codes at worst
   * - 20
     - The phase bank can't keep a spare code at both ends after the film change
     - serious
     - Without Rin's capacitance the need runs from about 10.4 to 25.2 of the first
       cut's units, a ratio near 2.4
     - The lag outside the bank was split by block; only the high-pass lead moves
       enough to be worth cutting, and its corner stays near 2 kHz, so the unit and C0
       were sized together: C0 of nine 5.28 um units. The bank stays 4-bit
     - phase codes 1 at ss, 105 C (30 samples) to 13 at ff, 25 C; trim_coverage and
       trim_spare_25c at least 1 and 2 spare codes

Review of the next stage
------------------------

Once the specification was signed off, the built design was measured against cases that
no row covered, and the plan for the next stage (a TIA that every coil keeps stable,
supply rejection, the gain trim's reach and the whole core drawn) was reviewed by
arithmetic against the design's files. Findings 23, 25 and 27 concern the blocks that are
drawn next, so their last column says so. Figures in the last column come from
``signoff run signoff/resmira.toml`` at commit 9b4ce54 (TIA extracted, other blocks as
schematics) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 3 18 8 24 22 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - The TIA was stable only with coils of about 60 to 300 pF
     - serious
     - Extracted first-cut TIA, only the coil's capacitance changed, worst of codes 0,
       34 and 63: input open -54, -64 and -27 degrees (tt, ss_cold, ff_hot); 22 pF 3,
       -11 and 27; 470 pF 51, 58 and 41
     - C_in of 139 pF from inn to vss inside the cell (7 x 6 stacked MIM units), Cf
       of 32 pF, and the compensation below; design notes, TIA source range
     - Own row source_stability (input open, 0, 22, 100 and 330 pF): 50.5 degrees at
       worst (ff_hot, 0 pF, code 63). ``make sources`` records 470 pF and 1 nF and the
       open input's settling (runs/)
   * - 22
     - The gain ladder's fast end had no spare code under mismatch
     - serious
     - Samples at ff_hot, 25 C and 1.62 V ended on gain code 0; the untrimmed gain
       spread 0.47% (one sigma)
     - Contributors found by simulation: Rin and Rfb 0.39%, then the driver's
       resistors 0.28%. Rin and Rfb in 1.41 um units and the driver's resistors in
       5.73 um units: 0.20%
     - Own row trim_spare_fast: gain codes 2 to 4, a spare code each way for every
       sample
   * - 23
     - Drawing vmid and the phase stage takes both planted circuit faults out of the
       simulation
     - serious
     - A patch of xschem/vmid.sch or capbank.sch reaches no simulated netlist once those
       cells have layout keys
     - Each circuit fault is the same slip in the schematic and the layout script,
       built with make netlists layout; the model bench reads the bank from the drawn
       phase stage
     - faults check of signoff/resmira.toml with every block drawn (c424e36): the vmid
       caps by the noise row, the bank at half area by the phase row; a third, layout
       fault in signoff/phase.toml (a bank unit on the wrong bit) caught by LVS
   * - 24
     - 40 dB of supply rejection can't come from the TIA alone
     - serious
     - psrr_split: the phase stage alone 37.2 to 38.8 dB, the driver 45.9 to 49.9, the
       bias 48.7 to 50.3
     - TIA: pair cascodes, MP's Miller current into the cascode source, MB1 cascoded.
       amp: cascode compensation. Bias: cascoded core and outputs. Bank: switch wells on
       vmid. Each attempt with psrr_split's figures is in the design notes
     - psrr (stretch): 46.4 dB at worst (ss_cold); psrr_split TIA 45.7, phase stage
       55.4, driver 55.4, bias 64.7 dB at worst
   * - 25
     - The CI time of the new work was not budgeted
     - serious
     - make test took 10 to 22 minutes before 30 more trims and four block
       configurations
     - A budget for each addition, recorded-only cases in make targets
     - source_stability costs about 3 s a corner and trim_spare_fast about 3 minutes on
       8 cores. Trim shots capped at a 50 ns step (a third to a quarter of the CPU);
       resmira.toml with five extractions 123 CPU-minutes, the six block and core
       configurations 21 CPU-minutes together (design notes, CI time)
   * - 26
     - The gain reach budget used wrong factors
     - minor
     - With a spare code each way the usable span is 222/161 = 1.379 against a need near
       1.39
     - Spread cut to 0.20%, so the ladder keeps its 32.0 um unit and reach. The new TIA
       has less input impedance at 100 kHz (0.78 and 1.52 ohm at ff, 25 C and ss, 105
       C, against 0.89 and 1.70), so the coil-loss difference between those ends fell
       from 2.57 to 2.33%. The loss offsets part of the film's spread, so the nominal
       codes moved apart, from 1.94 and 58.92 to 2.68 and 60.93
     - trim_coverage (gain codes 60 to 62 at ss_cold, 105 C), trim_spare_25c,
       trim_spare_fast
   * - 27
     - vmid's own row can't be its noise density
     - minor
     - R x C^2 is 0.92e-12 at ff_hot against the 1.2e-12 budget
     - vmid.toml holds vmid_tia's settling after the supply ramp
     - vmid_settle: vmid_tia within 1% after 37.8 ms at worst (ss_cold), against at
       most 50 ms
   * - 28
     - Datasheet omitted lag drift after a 25 C trim and the ss_cold power-up wait
     - minor
     - +0.40 to +0.46 degrees at 105 C; ss_cold dead past 50 ms
     - Known limits and Start-up and power-up say so
     - drift bench, phase_drift_deg

Crossed corners (``make crossed``, runs/crossed.md) go past the locked ones, and their
results are kept in doc/design_notes.rst.
