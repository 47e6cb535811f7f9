Design notes
============

Every design attempt that missed a limit or a block target is kept here with its
cause and fix, so that attempts at a limit can be counted. Figures come from the
schematic in ngspice 45 unless a note says otherwise.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - nfet 2/4, K = 4, resistor of L = 20
     - 10 uA operating point (21 uA, M2 in triode)
     - The resistor was far too small for that W/L in strong inversion
     - Near weak inversion: 20/4 unit, K = 8, about 9.2 kohm
   * - Mirror in pfet_01v8
     - Start-up at ss, 1.62 V, -40 C (stuck at 60 nA)
     - pfet_01v8 needs 1.3 to 1.4 V of Vsg at 10 uA there, and the start-up device
       cannot pull pg below ng
     - pfet_01v8_lvt 32/8 (Vsg 0.91 V at ss, -40 C)
   * - Cascoded core and outputs (MC1 to MC7, R2, R3), R1 at 38.15 um
     - Noise (own target: no growth): 141.35 uV at ff_hot against 141.14
     - The bias current at ff_hot fell from 14.48 to 14.36 uA, and the TIA's noise
       rises as its bias falls; with the drains of M1 and M2 now equal, DIBL no
       longer raises the effective ratio
     - R1 shortened
   * - R1 at 37.9 um
     - Noise at ff_hot 141.141 against 141.136 uV
     - As above, not quite recovered
     - R1 at 37.85 um (10.09 uA at tt, 14.51 at ff_hot), below the old noise at
       every corner
   * - Layout: pfet row with 1 um between the PCells
     - DRC clean: Magic's full rules found nwell.2a (well spacing under 1.27 um) in
       15 places
     - Each PCell draws its own n-well, and 1 um leaves two of them too close
     - The pfet row abutted, so its wells merge; the nfet row keeps 1 um between rings

The bias used to put 0.61 uA of ripple per volt of vdd into each output at 100 kHz,
almost all of it at DC: pg missed vdd because the M2 bank's and M4's currents followed
their drains, and the outputs' own drain conductance added the rest. The TIA turns
that current into output voltage at 5.8 kohm, 40 to 120 times more than either
amplifier does, so it carried 97% of the bias's share. Cascoding the core and every
output (the cascode gates set by I x R3 below pg and by R2 above ng, with no extra
branch) cut it to 0.026 uA/V at DC. psrr_split's bias line went from 48.3 to 49.9 dB to
61.5 to 63.6 dB with the first-cut TIA (``signoff sim signoff/resmira.toml psrr_split``,
bias branch at 4900424). What remains is capacitive, on pg and pc, so the drawn
bias should keep those lines short.

Bias layout
^^^^^^^^^^^

layout/bias.tcl draws the bias in two rows with a channel of tracks between them, as
the TIA's OTA is drawn. The pfet row starts with M3 to M7 as one 20-finger device
whose drain stripes run d3 d4 d5 d6 d7 d7 d6 d5 d4 d3, so every mirror's four fingers
share one centroid, with a one-finger dummy at each end. MC3 to MC7 follow as ten
single fingers in the same mirrored order between two dummies, then MS3. The nfet row
holds the M2 bank as two 4-finger devices on either side of M1 with a dummy at each
end, then MC2 and MC1 in ABBA order, MS2 and MS1. R2 and R1 lie on their sides beside
the nfet row, with R3 over them. The cell is 264.6 x 65.1 um.

pg and pc are the lines to watch. pc has one track, along the pfet row, and the nfet
side's pc contacts drop straight to it. The extraction (Magic, C only) gives pg 117 fF
to vdd and 27 fF to vss, and pc 15 fF to vdd and 19 fF to vss. A pmos gate line
ought to follow vdd, so only the share to vss and to other nodes costs rejection.
psrr_split's bias line at tt reads 63.0 dB with the extracted bias and vmid, against
66.7 dB for the schematics with their old wire loads (``signoff sim ... psrr_split
--corner tt``, at 4658417 and at 5ca4147). Deleting pc's extracted capacitances from
the netlist of the first drawn bias brought it back to 67.1 dB, so the loss is on pc.
Giving pc a spare track on each side took its coupling to nc from 28 to 9 fF, but the
longer drops added as much to vss, and the line read 62.7 dB. The budget for the bias
is 52 dB, and the whole chain's psrr at tt rose from 48.9 to 49.5 dB.

Mid-rail reference
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - 30 Mohm (50 res_high_po segments) and 204 pF on vmid_tia
     - Budget only: vmid_tia's share of the output noise is 19.2 uV at tt against
       15 uV planned (noise bench); R x C^2 is 0.92e-12 at ff, 105 C against 1.2e-12
     - The resistor and MIM corners move R x C^2 by -28% at the fast corner, and
       the plan's figure has no margin at typical
     - Open; the noise row is met, 142 uV at worst (ff_hot) against 180
   * - Layout: C3/C4 wired as the TIA's C_in, each column's metal 5 tail 14.4 um into
       the column, C1/C2 1.8 um above the shared bus
     - DRC clean: Magic's full rules found met5.1 and met5.2 in 193 places
     - At 30 um units the PCell's metal 5 link down each column sits 15.4 um in, so
       the tail left a 1 um sliver beside it, and the bus came within 1.0 um of
       C1/C2's own metal 5
     - Tails at 15.4 um, and C1/C2 3.0 um above the bus

vmid.sch's resistors use the width-named res_high_po_0p35 symbol, the name that Magic
extracts. C1 and C2 used to be two arrays of m3_1 side by side. They now form one stack
with vss on the shared metal 4, where C1 is an m3_1 from vss (metal 4) to the tap
(metal 3) and C2 an m3_2 from vmid (metal 5) to vss. The kit models m3_1 and m3_2 with the same area and
edge terms, so each unit keeps its capacitance in half the area. With the wire loads
gone and C1/C2 stacked, the noise row at ff_hot read 136.9 uV on the schematic
against 137.0 (``signoff sim signoff/resmira.toml noise --corner ff_hot``).

vmid layout
^^^^^^^^^^^

layout/vmid.tcl draws the reference in 316.3 x 638.6 um, almost all of it MIM. The
30 Mohm section is one ring of 50 units of 0.35 x 612 um, joined in series at
alternate ends by metal 1, with RF1 in the right-hand column and RF50 in the left, so
that vmid and vmid_tia both leave at the foot of the string. The divider is one ring of
twelve 150 um units beside the top of the string, ordered T B T B B T B T between two
dummies at each end, with its supply, tap and vmid contacts on top and its series links
underneath. C3 under C4 (7 x 8 units of 30 um) sits on the vss rail and C1 under C2
(6 x 11) above it. As in the TIA's C_in, each m3_2 array sits on single m3_1 units,
metal 3 is one plane under each array and metal 4 the shared plate. So vmid_tia is
metal 4 between vss planes, the tap is C1's metal 3 plane, and C1/C2's metal 4 and
C3/C4's metal 5 (both vss) meet on one bus between the two stacks.

The extraction adds 9.5 pF of wiring from vmid_tia to vss, mostly the metal 4 over the
metal 3 plane outside the MIM, to the 204 pF drawn; vmid gets 4.7 pF and the tap
7.4 pF. vmid_settle (vmid.toml, extracted, the phase stage's and driver's input
devices and 3 pF on vmid, the TIA's input device on vmid_tia) puts vmid_tia within 1%
at 31.9, 37.8 and 26.4 ms at tt, ss_cold and ff_hot, and vmid at 0.40, 0.48 and 0.32
ms. In the chain's noise bench at ff_hot, vmid_tia's share fell from 20.7 uV
(schematic) to 19.8 uV (extracted), and the total to 136.5 uV.

The planted fault that puts C3 and C4 on vmid is now the same slip in vmid.sch and in
layout/vmid.tcl, so that LVS still matches and the noise row sees it. On a patched copy
of the tree, LVS of vmid.toml matched and the noise row at ff_hot read 2961 uV against
136.5 uV unpatched.

Capacitor bank
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - pfet switch of 8 um per unit in 4 um fingers
     - Switch phase at ss, -40 C (0.021 against 0.02 degrees)
     - Wide fingers have a higher threshold than the 1 um device of the estimate,
       so the switch was 7.7 kohm, not 5.3 kohm
     - 16 um per unit in 2 um fingers (0.0089 degrees)
   * - nfet park switch at L = 0.15
     - Leakage out of the virtual ground, 1.06 nA at ff, 105 C
     - Subthreshold leakage when hot
     - L = 0.5 (124 pA)

Amplifier (amp)
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - pfet_01v8 in the mirror, the class-AB devices and the output
     - No operating point at ss, 1.62 V, -40 C
     - pfet_01v8 has a threshold of 0.95 to 1.0 V at L of 0.5 um or more, so it
       needs over 1 V of Vsg when slow and cold
     - Every pfet in the amp is pfet_01v8_lvt
   * - Plain pair with an 8/2 pfet mirror
     - A0 of 49 to 59 dB against 70
     - The output pfet's gate sits one Vsg below vdd, so the narrow mirror went
       into triode; the lvt pair has an Early voltage of only 6 to 7 V
     - Wide mirror, output L of 1 um, lvt cascodes on the pair, floating current
       cut to 5 uA (74.5 to 78.6 dB)
   * - Low-voltage pfet cascode mirror
     - A0 of 58 dB at ff, 105 C
     - The lvt pfet threshold falls to 0.16 to 0.23 V there, leaving too little
       Vsg for two saturated pfets
     - Cascodes removed; a single mirror at W/L of 48 keeps 0.26 V of margin
   * - Pair 30/1 at 27 uA a side
     - Input noise 14.6 nV/rtHz against about 10
     - gm too low, and flicker of the bias mirrors reached the gates
     - 110 uA tail, 60/1 pair, long-L 5 uA sources (9.4 nV/rtHz at tt)
   * - pfet translinear stack at ss, 1.62 V, -40 C
     - Stack sink out of saturation, tail margin 0.03 V
     - Two stacked Vsg with body effect
     - Wells of the stacked pfets tied to their sources, wider devices (0.20 V and
       0.08 V of margin)
   * - Cascode compensation: CC into M2C's source c2 in place of gp, RZ removed
     - psrr_split, phase stage 35.9 to 36.7 dB against the 50 dB budget (driver 55.6
       to 57.7, met); gain margin of the phase stage 3.3 to 4.7 dB with up to 7.1 dB
       of closed-loop peaking near 150 MHz, although the phase margin read 88 degrees
     - Above gm(M2C)/CC, about 60 MHz, CC's path is a fixed conductance and the loop
       gain flattens near gm1 x beta / gm(M2C), which M2C's current (the pair's) put at
       -1 to -3 dB. The phase stage's figure is not the amplifier's (below)
     - RS1 and RS2 add 55 uA through both cascodes (gm(M2C) about twice the pair's),
       mirror at 144/2, MNR cascoded by MNRC, CC 4.1 pF: gain margin 12.7 dB at worst,
       driver 55.4 to 59.2 dB
   * - The same, with the phase stage as it was
     - psrr_split, phase stage 35.9 to 36.7 dB
     - The bank's pfet switches had their wells on vdd, and about 120 fF of junction
       and channel capacitance fed ripple into the virtual ground, where it flows
       through Rfb whatever the amplifier does (bank alone rippled: 36.0 to 36.8 dB
       at code 6, 31.1 to 32.6 dB at code 15). Before, the amplifier's own ripple
       partly cancelled it
     - The bank's wells on vmid, the level of their sources (psrr_split's phase line
       55.4 to 59.2 dB)

The amplifier's figures above are from ``signoff sim signoff/resmira.toml psrr_split
stability`` with the first-cut TIA (amp branch at 9c3dfaf). Its input noise rose by 9 to
13% (10.8 to 11.8 nV/rtHz at tt, in a follower deck outside the repository), and the
whole chain's noise by 0.4%. Two other variants were tried in study decks and left: a
pfet source at gp with an nfet sink at c2 (the pfet copies pb, which moves with vdd, so
the driver fell to 38 to 41 dB) and equal nfet sinks on both cascodes (at that current a
sink is as noisy as the pair, 146 uV at ff_hot).

TIA
---

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - pfet_01v8_lvt top current sources at L = 1 um, 4 uA/sq
     - A0 of 64 dB against 80
     - The sources were in triode (ro about 2 kohm)
     - L = 2 um sources at low density, a replica cascode on their reference
   * - Floating class-AB pair with the usual two-diode pfet bias
     - Headroom at ss, 1.62 V, -40 C (0.07 V across the pair)
     - Two pfet-lvt Vsg add up to about 1.5 V there
     - The floating pfet at 0.06 uA/sq in its own well, output nfet in weak
       inversion (0.18 V across the pair)
   * - Top current sources in pfet lvt
     - A0 of 76 dB at ff, 1.98 V, 105 C
     - The output pfet's Vsg is only about 0.5 V there, which starves the sources
       and cascodes
     - Regular-threshold pfet_01v8 top sources (86 dB, 82 dB after the THD fix)
   * - nfet_01v8 bottom mirror
     - Flicker corner of 69 kHz against 20 kHz
     - The mirror gave 80% of the noise at 1 kHz; degenerating it cut the phase
       margin at ff to 39 degrees
     - nfet_01v8_lvt mirror without degeneration (13 to 19 kHz)
   * - Compensation capacitors of 5 fF
     - GBW and loop gain wrong in the sizing script
     - A units slip in the sizing script
     - 3.8 pF each; caught before the schematic was entered
   * - Quiescent current of 0.37 mA, output pfet W = 176 um
     - THD of -57.6 dBc at ff, 1.62 V against -60 for the TIA alone
     - The output stage has a gain of only about 10 into the 1.3 kohm ladder and its
       gm moves over the cycle, which a loop gain of 27 can't remove
     - 0.49 mA quiescent, output pfet W = 264 um (-60.9 dBc)
   * - Nulling resistor of 1.6 kohm
     - Gain margin of 5.7 dB at ss, 1.98 V, -40 C
     - The zero flattened the loop gain near crossover, which moved to 52 MHz
     - 1.3 kohm (7.8 dB and 54 degrees at worst)
   * - Ladder switches in 2 um fingers
     - Reach of 1.379 at ss, -40 C, Ron/R of 3.9%
     - Narrow fingers have a higher threshold
     - 4 um fingers (Ron/R 1.5%, reach 1.388)
   * - Pair at 0.3 mA a side (first cut as it stands)
     - White input noise of 3.25 nV/rtHz against the 2.5 budget; output noise
       103 uV against about 85 planned
     - The lvt pair alone gives 2.6 nV/rtHz at that current and the folded-cascode
       sources add about 26%
     - Open; the noise row is met at tt with 135 uV against 180

TIA source range
^^^^^^^^^^^^^^^^

The first cut was stable only with coils of about 60 to 300 pF (design review finding
21). An open input leaves the pair's own capacitance against Cf, a feedback factor near
0.7, and the loop crossed at 150 to 190 MHz. C_in now sits from inn to vss inside the
cell, so no source raises the feedback factor much above the bench coil's, and Cf grew
so that a 330 pF coil plus C_in keeps its margin. The row source_stability holds the
loop to 45 degrees with the input open and coils of 0, 22, 100 and 330 pF, at gain
codes 0, 34 and 63 (bench source, the Tian probe of tia_loop with the source changed).

The attempts below were run in a study deck outside the repository that repeats
tia_loop (coil, load, probe and vmid_tia's capacitors) with the source and the TIA
netlist changed, on the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - C_in of 95 pF, Cf and compensation unchanged (24.5 pF)
     - 330 pF coil: 43.6 degrees at ff_hot, code 63
     - The feedback factor falls to about 0.05 and the loop crosses at 7.5 MHz, on
       top of the Cf zero (7 MHz at code 63, ff_hot)
     - Cf of 32 pF, 5 x 4 units of 28.2 um (open input 52, 330 pF 51 degrees)
   * - Cascode compensation as planned: both Miller currents into the folding node d2
       and the nfet cascode source y2, nulling resistors removed
     - Open input: -70 degrees at tt, crossing 83 MHz
     - M10 carries only 50 uA, so y2 is 670 ohm behind 3.8 pF and MN's local loop has
       complex poles near 70 MHz
     - MN keeps its Miller capacitor (its gate is referred to vss anyway); only MP's
       goes to a cascode source (supply rejection, below)
   * - MP's capacitor into the pair cascode's source pd2, MN's through 1.3 kohm
     - Open input: 27.5 degrees at tt, 14 at ss_cold
     - The nulling zero and the pd2 path flatten the loop gain from 20 to 70 MHz
     - RZ2 cut to 0.45 kohm with its heads (L = 1 um): 61, 67 and 52 degrees
   * - Drawn with C_in of 99 pF (6 x 5 stacked units)
     - Extracted: open input 42.0 degrees at ff_hot, code 63 (50.0 at tt)
     - Wiring on pd2, a and b raises the loop near its crossing
     - C_in of 7 x 6 units (139 pF): 57.5, 61.8 and 50.6 degrees (extracted)

A stacked MIM pair needs care in Magic. The m3_1 unit's bottom-plate strip on metal 4 sits
where the m3_2 unit's plate would go, so the m3_1 units are turned about and each m3_2
unit is set 1.45 um from its lower unit's edge. Closer, the strip comes within 1.34 um of
the upper cap (cap2m.11). Further, the lower contact leaves the upper cap (cap2m.8), which
wants the upper cap as large as the lower contact. So both units are 28 um.

TIA supply rejection
^^^^^^^^^^^^^^^^^^^^

The psrr stretch row reads the whole chain. psrr_split ripples one block's supply at a
time (``signoff sim signoff/resmira.toml psrr_split``). The attempts on the TIA are below,
each with psrr_split's figures in dB at tt, ss_cold and ff_hot. The first three ran the
psrr_split deck of the make test state with the TIA replaced by the schematic of the
attempt (old bias cell, extracted first-cut TIA removed); the last is the drawn TIA.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - TIA
     - bias
     - tia
     - phase
     - driver
     - vmid
   * - First cut (Miller on a and b)
     - 49.6, 48.6, 50.3
     - 20.3, 20.4, 20.0
     - 38.0, 39.5, 38.4
     - 48.1, 45.9, 49.9
     - 83.0, 79.2, 87.5
   * - 1: cascode compensation as planned (into d2 and y2)
     - 49.6, 48.6, 50.3
     - 20.3, 20.4, 20.0
     - 38.0, 39.5, 38.4
     - 48.1, 45.9, 49.9
     - 83.0, 79.2, 87.5
   * - 2: pair cascodes, MP's capacitor into pd2, MN's Miller kept
     - 53.2, 51.3, 54.4
     - 44.7, 42.7, 45.3
     - 38.1, 39.5, 38.4
     - 48.1, 45.9, 50.0
     - 82.9, 79.2, 87.4
   * - 3: as 2, MB1 cascoded, M2C at L = 1 um
     - 53.2, 51.3, 54.5
     - 49.4, 46.8, 50.2
     - 38.1, 39.5, 38.4
     - 48.1, 45.9, 50.0
     - 82.9, 79.2, 87.4
   * - 3 drawn (extracted), with the cascoded bias cell
     - 66.8, 64.7, 68.4
     - 48.1, 45.7, 48.8
     - 38.0, 39.5, 38.4
     - 48.1, 46.1, 50.0
     - 83.0, 79.2, 87.5

Attempt 1 changed nothing, because the output stage was not the path. d1 and d2 follow
vdd through the cascode bias vcp, which is referred to vdd, and the pair's gate-drain
capacitance (about 0.4 pF on 1600 um) couples d2 into vmid_tia. At 100 kHz, vmid_tia's
30 Mohm and 200 pF are 8 kohm, so it carries -51 dB of the ripple, and the TIA's noise
gain of 40 brings that to -19 dB at the output. Held at 1 kohm, the same TIA reads 30 dB.
The pair cascodes hold the pair's drains on the tail. That left vcas, whose current came
from a pfet mirror of vbp, and vbp missed vdd by 9 mV per volt because MB1's drain current
followed its drain; MB1C fixes both. What remains at the TIA is the MP gate's and the
cascodes' own share, 46 to 49 dB. The chain reads 37.9, 39.3 and 38.8 dB with the drawn
TIA and the new bias cell, so the phase stage's amplifier now sets it.

Phase stage and bank
--------------------

The phase row and trim coverage depend on the bank reaching the capacitance that every
trimmed point needs. The trim record of each point gives the bank pole's coefficient
and the lag from everything else, so the units needed follow directly. The figures
below are from trim runs on the schematic (``signoff sim signoff/resmira.toml trim
--corner CORNER --at temp=T --samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - C0 of ten units, 15-unit bank (the plan's 0.60 Cnom)
     - Phase at ss, 25 C (gain row): 6.10 to 6.13 degrees with the bank at code
       0, against at most 6.01. Trim coverage at ss, 105 C would need code -1.7
     - Every other RC lag in the chain grows at the slow corner with the bank's
       own pole: the TIA's Cf pole, the anti-alias pole, the amplifiers' finite
       bandwidth and about 1 degree from Rin's capacitance to substrate (4150 um2
       of res_generic_po), which the plan left out. The lag outside the bank runs
       from -0.66 degrees at ff, 25 C to +1.57 at ss, 105 C, so the units needed
       run from 8.1 (ss, 105 C) to 22.1 (ff, 25 C) against a reach of 10 to 25
     - C0 cut to seven units, so the bank reaches 7 to 22 units; the nominal
       phase code at tt becomes 7

With seven units every row was met in the make test run at da9eb7e, but both ends
were tight: at ss, 105 C all 30 samples trimmed to phase code 1, and at ff, 25 C the
gain row's trim used code 15.

One film for the gain
^^^^^^^^^^^^^^^^^^^^^

Rin moved from res_generic_po to the same res_high_po_0p35 unit as Rfb (ten 20 kohm
units each, one array), so the phase stage's gain is a ratio of one film and the
transimpedance rests on the ladder's film alone. Rin's hand wire loads went with it;
the kit's model carries the narrow units' own capacitance. The figures below are from
trim runs on the schematic at the ends of the range (``signoff sim
signoff/resmira.toml trim --corner CORNER --samples 0 --at temp=T --at vdd=V``).

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - Rin in res_high_po, ladder unit 1p41 x 30.95 um (nominal code 22), the first
       cut's bank (C0 of seven 5 um units)
     - Gain at ff, 25 C: 1229 and 1232 ohm at gain code 0 (solved -2.7), against at
       least 1243.75. Phase there: 4.96 degrees at code 15 (solved 17.6), against at
       least 5.41
     - Without res_generic_po beside it, the res_high_po corner at ff and 25 C
       (about -13%) lowers the untrimmed gain to 0.87 of nominal, which code 22 can't
       reach; at ss, 105 C the gain is 1.15 of nominal. Without Rin's distributed
       capacitance the lag fell by about 1 degree, and ff, 25 C needed 24.7 bank
       units against 22
     - Ladder unit lengthened so the nominal code is 28; C0 and the unit resized
       (below)

The lag outside the bank was split by block in an AC run at the trimmed codes. From ff,
25 C to ss, 105 C (1.62 V) it moves by 1.38 degrees: the 2 kHz high-pass lead by 0.56
(1.45 to 0.89), the TIA by 0.34 (1.03 to 1.37, mostly Cf), the anti-alias pole by 0.23
(0.57 to 0.80) and the driver amplifier by 0.12 (0.19 to 0.31), with the phase
amplifier about the same. The bank pole's own RC moves by a factor of 1.76 between the
same points. So the bank had to cover 10.45 to 24.7 units of 5 um, a ratio r of 2.2.

Cutting a lag outside the bank only narrows the span if it moves by more than about
43% of its own size between the ends. The reason is that whatever lag is removed has
to come back from the bank pole, whose step in degrees grows with its share. Only
the high-pass lead (49%) and the amplifiers (about 48%) pass that test, and halving
the amplifiers' lag would save nothing measurable. The high-pass corner is held near
2 kHz, so it stays. The span is therefore covered by sizing the unit and C0 together,
with r of 2.2.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Sizing
     - Result
     - Comment
     - Next
   * - C0 of nine units, unit 5.2 um, ladder unit 32.0 um (not an attempt: no limit
       missed)
     - Every row met at the ends. The 30 samples at ss, 105 C solved phase codes 1.42
       to 1.52, so sample 21 landed at 5.977 degrees on code 2. Gain codes there ran
       from 58 to 62, one spare code
     - The slow end sat halfway between codes, where the 0.52 degree step leaves the
       largest residual
     - Unit 5.28 um, so the slow end solves near code 1.2; ladder unit 31.9 um, which
       moves every gain code down by about 0.6

With the 5.28 um unit and the ladder unit at 31.9 um, the 30 samples at ss, 1.62 V
and 105 C trimmed to phase code 1 (solved 1.11 to 1.21, 5.61 to 5.66 degrees) and gain
codes 57 to 61, and the 30 at -40 C to phase code 2 and gain codes 41 to 45 (schematic,
``signoff sim signoff/resmira.toml trim --corner ss_cold --samples 30 --at
temp=-40,105 --at vdd=1.62``). With the TIA extracted, the gain at the nominal code
fell by about 0.6%, so the ladder unit went back to 32.0 um; the trim records of the
make test run give the final codes (README).

Gain trim reach under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Production trims the fast end at 25 C, and mismatch samples there (ff_hot, 25 C, 1.62
V) ended on gain code 0 with no spare code (design review findings 22 and 26). The
spread of the untrimmed gain was split by switching mismatch on for one group of devices
at a time, in a 100 kHz AC study through the bench coil at the nominal codes (outside
the repository, on signoff's own ff_hot header at 25 C and 1.62 V, the TIA extracted).
That study agrees with the trim bench's untrimmed gain within 0.006% on the 30 locked
samples. One sigma over 200 samples:

.. list-table::
   :header-rows: 1

   * - Group
     - First cut (%)
     - Share
     - Rin and Rfb in 1.41 um units (%)
     - Share
   * - Rin and Rfb
     - 0.387
     - 0.61
     - 0.087
     - 0.07
   * - Driver's resistors, R_aa and C_aa
     - 0.283
     - 0.33
     - 0.283
     - 0.78
   * - Ladder units and switches
     - 0.116
     - 0.055
     - 0.116
     - 0.13
   * - TIA amplifier and Cf
     - 0.029
     - 0.004
     - 0.029
     - 0.008
   * - Bias and vmid
     - 0.020
     - 0.002
     - 0.020
     - 0.004
   * - Amplifiers, C0, bank and Cin
     - 0.002 or less
     - 0
     - 0.002 or less
     - 0
   * - All at once
     - 0.466
     -
     - 0.309
     -

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - Rin and Rfb in res_high_po_1p41 units of 85.63 um, ten each (first-cut TIA)
     - trim_spare_fast: sample 6 on gain code 0 (solved 0.02); the 30 samples
       spread 0.371%
     - The driver's two 20 kohm resistors, each one 1.41 um device, now set 78% of
       the variance; sample 6 drew -0.56% there
     - Driver resistors in res_high_po_5p73 (L = 351.8 um): 0.20% at ff_hot, 25 C
       and 0.19% at ss_cold, 105 C over the 30 samples

Wider units move the lag at the ends, although not by their capacitance. The kit's poly
CD term moves a 0.35 um unit's width enough to offset part of the film's corner, and a
1.41 um unit's hardly at all, so one unit moves -14.2% rather than -11.8% at ff, 25 C
and +18.2% rather than +15.1% at ss, 105 C. Rin x Cin and Rfb x C now follow the film
fully, and with the first-cut TIA the bank units needed run from 9.75 to 22.65 (ratio
2.32, was 2.18). With the new TIA and amplifiers as well, C0 of nine 5.28 um units left
ss_cold at 105 C on code
-0.37, and eight on 0.63 (5.94 degrees, 0.07 below the window's edge, because the step
there is 0.63 degrees). C0 is now eight units of 5.19 um, 7.7 of the bank's, which solves
0.90 at ss_cold, 105 C, 13.39 at ff_hot, 25 C and 5.88 at tt (``signoff sim
signoff/resmira.toml trim --samples 0``). The driver's wider resistors load its virtual
ground, and driver_stability falls from 61.0 to 52.8 degrees at ff_hot.

At the slow end one phase code moves the lag by about 0.6 degrees, the whole width of
the window, so those parts trim into the window but not to its middle. In make test at
8aa3dcc ss_cold at 25 C solves phase code 1.42 to 1.47 and lands on code 1 at 5.456 and
5.483 degrees, 0.05 inside the window; code 2 would be past 6.01. The first cut had the
same step (0.60 degrees at ss, 105 C). A finer step needs a fifth bank bit, which the
specification does not give.

The ladder was left at 32.0 um. Over 30 samples the gain codes run from 2 to 4 at
ff_hot, 25 C, 1.62 V and from 60 to 62 at ss_cold, 105 C, 1.62 V, a spare code each way
at both ends.

TIA layout
----------

layout/tia.tcl draws the TIA from the kit's PCells (``make layout``). The input pair is
four 16-finger blocks, each running ABBABAAB by finger pairs with its own tap ring, and
a 2-finger dummy on vss at each end. The ladder is one row of 72 units (68 and two
dummies at each end) mirrored about its centre, each switch beside its branch's last
unit, and Cf is the kit's 4 x 4 array of 27.5 um units in a corner away from the pair.
The cell is 305.5 x 254.9 um and carries 4.9 pF of extracted wiring capacitance.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - Pair, tail and XM3/XM4 each drawn as one long device
     - Magic's latch-up rules LU.2 and LU.3
     - 50 um fingers put diffusion more than 15 um from any tap
     - Pair in four blocks, XM0 in three parts and XM3/XM4 in two, each with its own
       tap ring; LVS merges them
   * - tia_loop bench with vmid_tia behind 1 kohm alone
     - tia_stability on the extracted TIA: 39.8 degrees at ff_hot against 45
       (schematic 42.1)
     - The bench, not the cell. Without the vmid cell's 200 pF, XM2's gate follows
       the tail near crossover
     - The bench carries the vmid cell's two MIMs on vmid_tia (57.7 degrees at ff_hot,
       within 1 degree of the whole chain's stability bench)
   * - Whole chain on Magic's extraction, one device a finger (412 MOSFETs)
     - CI time: a trim shot took about 80 s against 20 s, which put make test near an
       hour
     - Each finger is its own BSIM4 instance
     - layout/merge.py joins parallel fingers into one device with m and mult, keeping
       every node's junction area; signoff simulates that netlist (``extracted``), and
       tia_loop reads within 0.02 degrees of the finger-by-finger netlist
   * - The same merge by Magic's ``ext2spice merge aggressive``
     - tia_loop 53.4 degrees at ff_hot against 57.7 finger by finger
     - Magic put a shared diffusion's whole area on one merged device: 1450 um2 of
       junction on d2 in place of 384, and 513 on a in place of 30
     - Merged by layout/merge.py from the flat extraction instead

Magic's extraction of the kit's MIM array also counts the metal 4 over metal 3 overlap
under each unit, about 1.09 pF between inn and fb (4.5% of Cf) and 170 fF on each of
c1 and c2. It is left in, so the extracted TIA carries slightly more feedback and
compensation capacitance than drawn.

Phase stage layout
------------------

layout/phase.tcl draws the phase stage from the kit's PCells (``make
build/layout/phase/phase.spice``), and signoff/phase.toml holds it to DRC, LVS and its
own row, phase_loop. Cin is 9 x 14 stacked pairs of 28 um units, each cap_mim_m3_2
over a turned cap_mim_m3_1 as in the TIA's C_in, but here the shared metal 4 is cin and
the plates on metal 3 and metal 5 are in. The TIA's output drives in, so the plates'
capacitance to substrate never loads cin. Rin and Rfb are one row of 24
res_high_po_1p41 units of 85.63 um: two dummies at each end and ABBA by units between
them. Each chain alternates ends, bridged on metal 1 where its units are neighbours and
jumping over the other chain's pair on a metal 2 track. C0 and the bank's 15 units form
a 5 x 5 common-centroid core inside a ring of dummy units, with bit 0 at the centre and
every group point-symmetric about it:

.. code-block:: text

   3 c 2 c 3
   c 3 1 3 c
   d 2 0 2 d
   c 3 1 3 c
   3 c 2 c 3

Here 0 to 3 are the bank's bits, c is C0 and d a dummy. C0's top plate is on fb like the
bank's, so a metal 4 line down each column takes every top plate, and each bottom plate
reaches its net (vg or sw0..sw3) on a metal 2 track under its row. A dummy's bottom
plate is tied to its top, so LVS drops it. The switches stand in one row over the vss
rail, each bit's nfet beside its pfet, and the amp (layout/amp.tcl) sits over the
resistors with its inputs facing the vg and vmid lines. The cell is 549.7 x 440.8 um
(0.242 mm2), of which Cin takes 0.13 mm2.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Port
     - Layer
     - Pad centre (um)
     - Edge
   * - vdd
     - metal 3
     - rail, y 435.8 to 440.8
     - top, whole width
   * - vss
     - metal 3
     - rail, y 0 to 5
     - bottom, whole width
   * - in
     - metal 3
     - Cin's plate, x 0, y 7 to 435
     - left
   * - ib
     - metal 2
     - 548.7, 242.5
     - right
   * - out
     - metal 3
     - 548.7, 181.5
     - right
   * - fb
     - metal 3
     - 548.7, 76.7
     - right
   * - vmid, p0, p1, p2, p3
     - metal 3
     - 548.7, at y 13.5, 16.5, 19.5, 22.5, 25.5
     - right

Each pad on the right edge is 2 x 2 um. The labels vg, cin and sw0..sw3 mark the inner
nodes for probes.

With the stage extracted (C only), phase_loop reads 77.0 degrees at tt, 79.0 at
ss_cold and 74.7 at ff_hot, the worst at bank code 0 in each (``signoff run
signoff/phase.toml`` at 4539bf3, SIGNOFF PASS in 188 s wall and 227 s CPU). The
extraction puts 32 fF between fb and vg and 33, 18 and 8 fF between fb and sw3, sw2 and
sw1. Part of it is Magic counting the metal 4 over metal 3 overlap of each MIM unit, as in
the TIA, and it is left in. The same count adds 18.6 pF between cin and in to Cin's
399.4 pF of MIM, so the extracted high-pass corner sits about 4.5% lower than drawn.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - Switches wired as the TIA's rows, gate on top, the pfet rings' metal 1 on top
     - Magic DRC: met1.2 (gate bar against the ring), met3.2 (drops on neighbouring
       stripes), met1.6 (the pfets' lower gate contacts)
     - At L = 0.35 um the stripes are 0.64 um apart, too close for two metal 3 drops,
       and a lone gate contact's metal 1 is 0.07 um2; the ring's top metal sits next to
       the gate bar
     - The pfet rings tied from their right side, drains dropped from stripe 3, a bar
       over the lower gate contacts, and the 1 um nfet's drain drop lifted 0.9 um
   * - Port wires drawn to the cell's edge
     - Ports at the bounding-box edge: the pads sat 0.3 um inside it
     - A wire's half width runs past its end point and set the edge
     - Wires stop inside their pads
   * - C0 of eight 5.19 um units (7.74 bank units), extracted stage in resmira.toml
     - trim_spare_25c at ss_cold, 105 C, 1.62 V: 0 codes (phase code 0, solved 0.22);
       ff_hot at 25 C, 1.62 V solved 11.48, tt 4.76
     - The drawn stage adds fixed capacitance between fb and vg that does not follow
       the MIM corner, and the amp lost its wire loads in the same branch; every phase
       code moved down, 0.7 at the slow end and 1.9 at the fast end
     - C0 of eight 4.78 um units (6.60 bank units)

With C0 of eight 4.78 um units the trims on the extracted stage (``signoff sim
signoff/resmira.toml trim --samples 0``, the slow corner at 105 C and the fast corner at
25 C, both at 1.62 V) give:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - Phase code solved
     - Code
     - Lag after trim (deg)
     - Gain code
   * - ss_cold, 105 C, 1.62 V
     - 1.33
     - 1
     - 5.523
     - 61
   * - ff_hot, 25 C, 1.62 V
     - 12.62
     - 13
     - 5.874
     - 3
   * - tt, 27 C, 1.8 V
     - 5.89
     - 6
     - 5.765
     - 28

Both ends keep a spare code each way, with 0.4 codes more room at the slow end and 0.8
at the fast end than the 0.9 and 13.4 of the schematic stage. The 30-sample sets were
not rerun. The nominal phase code stays 6.

Two planted faults cover the drawn stage. In signoff/phase.toml one bank unit's bottom
plate joins the wrong bit, which LVS refuses. The bank's units at half area, the fault
that resmira.toml's phase row catches, is now the same slip in capbank.sch and
layout/phase.tcl, so LVS still matches and the extracted stage carries it. On a patched
copy (``signoff sim signoff/resmira.toml trim --corner ff_hot --samples 0`` at 135969d)
every ff_hot point saturates at phase code 15: 4.35 degrees at 105 C and 1.98 V, 4.06 and
4.04 at 25 C.

Amplifier and driver layout
---------------------------

layout/amp.tcl draws the amplifier as a cell of its own (``draw_amp``), which the phase
stage and the driver both place. Its devices stand in an nfet row and a pfet row on
either side of a channel of metal 2 tracks, built by the same row and channel
procedures of layout/draw.tcl as the TIA's OTA (moving them there left the TIA's
extraction unchanged, device for device and capacitor for capacitor). The input pair is
one 16-finger block running ABBABAAB by finger pairs, with a 2-finger dummy on vss at
each end. Three finger pairs a side can't share a centroid in one row, so XM1 and XM2
went from six fingers to eight (still 60/1, now 7.5 um fingers). CC is four 22.42 um
units in place of one 45 um plate, because the kit's MIM PCell stops at 30 um. The four
read 4.068 pF against 4.077 pF for the single plate (tt, 1 MHz, kit models). RS1 and
RS2 share one array with a dummy at each end, left of the rows. The amp's wire loads
left its schematic, and the phase stage's schematic sees the same cell.

The cell is 215.6 x 56.0 um. Its ports sit on 1.6 um pads that a straight wire reaches
from outside the cell, and ``::amp_pin`` gives their centres from the cell's lower left:

.. list-table::
   :header-rows: 1
   :widths: 15 30 15 40

   * - Port
     - Pad centre (um)
     - Layer
     - Reached from
   * - vdd
     - 17.74, 54.19
     - metal 3
     - above
   * - vss
     - 2.40, 1.10
     - metal 3
     - below
   * - ib
     - 0.80, 21.30
     - metal 2
     - the left
   * - inp
     - 0.80, 16.50
     - metal 2
     - the left
   * - inn
     - 0.80, 18.90
     - metal 2
     - the left
   * - out
     - 162.88, 0.80
     - metal 3
     - below

layout/driver.tcl places the amp over one row of the driver's resistors. Rin and Rf are
each eight res_high_po_5p73 units of 42.85 um in series, 20.0 kohm with their heads at
tt like the single 351.8 um device they replace, and the 16 units run ABBAABBA twice
between two dummies at each end, so both centroids sit at the row's middle. R_aa and
C_aa stand beside the row. The cell is 222.6 x 117.3 um, with vdd and vss as metal 3
rails along its top and bottom and every port on a 2 um pad at its edge:

.. list-table::
   :header-rows: 1
   :widths: 15 30 15 40

   * - Port
     - Pad centre (um)
     - Layer
     - Edge
   * - vdd
     - 1.0, 115.8
     - metal 3
     - top rail, full width
   * - vss
     - 1.0, 1.5
     - metal 3
     - bottom rail, full width
   * - ib
     - 1.0, 78.6
     - metal 2
     - left
   * - vmid
     - 1.0, 73.8
     - metal 2
     - left
   * - in
     - 1.0, 55.9
     - metal 2
     - left
   * - drv
     - 221.6, 47.5
     - metal 3
     - right
   * - fb
     - 221.6, 55.9
     - metal 2
     - right
   * - out
     - 221.6, 16.4
     - metal 3
     - right

signoff/driver.toml ends SIGNOFF PASS: no DRC error in KLayout's deck or Magic's rules,
LVS matched (46 devices, 8 ports) and 1103 fF of extracted wiring. Its row driver_loop
reads the driver alone with R_aa and 2 pF at out, its input held at mid-rail:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - driver_loop, degrees
     - tt
     - ss_cold
     - ff_hot
   * - Extracted (signoff run at 450522c)
     - 53.54
     - 50.42
     - 56.46
   * - Schematic (``signoff sim signoff/driver.toml driver_loop --schematic``, f18326f)
     - 54.41
     - 51.30
     - 57.18

In the whole chain (``signoff run signoff/resmira.toml`` at 5cf822a, driver and TIA
extracted) driver_stability reads 53.42, 55.68 and 51.44 degrees at tt, ss_cold and
ff_hot, against 52.8 at ff_hot with the driver's schematic (make test at 8aa3dcc). Every
row of that run was met, with the trims on gain codes 2 to 62 and phase codes 1 to 14 as
before. The phase row's worst moved from 5.849 to 5.874 degrees (ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - Amp rows wired as the TIA's, with MDN2, MFN, MDP2 and MFP at L = 0.35 um
     - DRC in driver.toml: met1.6 (least metal 1 area), 8 in KLayout's deck and 24 in
       Magic's rules
     - At L = 0.35 the PCell's gate contact on each finger carries 0.071 um2 of metal 1,
       and only the side facing the channel was joined. The TIA's rows have no device
       under L = 0.5
     - wire_mos joins the far gate contacts too below L = 0.5, and jogs one drop of
       such a device along its strap, since its stripes are too close for two metal 3
       drops

Core assembly
-------------

layout/core.tcl places the five drawn cells by their bounding boxes, the TIA and the
phase stage in a left column and vmid, the driver and the bias in a right one, and joins
them in three channels with straight named wires: metal 2 across, metal 3 along the
channels, metal 4 supply trunks down each channel and metal 5 rails along the bottom
(vss) and top (vdd) edges. Each block's script records where port_tag put its ports
(build/layout/BLOCK/pins.tcl, written by draw.tcl's finish), and the core's script reads
those files, so it holds the floorplan and the wiring but no block coordinates. The TIA
had its ports inside the cell, so its script now brings the supplies, ib, vmid_tia,
inn, out and fb to its left edge on their own rails and tracks, and the gain pins to its
bottom edge on metal 4, where no other metal 4 runs; tia_loop moved from 57.1 to 57.0
degrees.

``signoff run signoff/core.toml`` at c424e36 ended SIGNOFF PASS in 371 s wall and 526 s
of CPU, 369 s of it KLayout's single-threaded DRC: DRC clean in both decks, LVS of the
whole core matched (331 devices, 26 ports), the LEF check passed, and function_typical on
the whole extraction reads 1252.4 ohm at tt, the same as the chain on the five block
extractions. Extracted, the core carries 58.9 pF of wiring and plate overlap against
57.9 pF for its blocks alone, so the wiring between them adds about 1.0 pF. The hand
SPICE core's wire-load estimates (120 fF on tia_out, ph_out, drv and vmid) went, because
the core's schematic must hold no ideal element for LVS.

The core is 0.843 mm2 against the 0.5 to 0.6 mm2 that the plan estimated. vmid came out
at its estimate (0.202 mm2), but the phase stage takes 0.242 mm2 where the estimate
counted its Cin alone (0.1 mm2), the channels take 0.17 mm2, and the right column stands
47 um taller than the left. No limit holds the area. The phase stage leaves about 0.04 mm2 empty above its amp, the
first place to look if the core must shrink.

CI time
-------

The clean-clone .ci/run at 0065036 took 215 CPU-minutes, over the budget of 180, and
most of it went into trim shots, each a 72 us transient at a fixed 10 ns maximum step.
Capping the step at 50 ns (the tstep and the output grid stay 10 ns) gave the same
figures for a third to a quarter of the CPU. Shots at the nominal codes, TIA extracted
and the other blocks as schematics, run alone:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - CPU at 10 ns (s)
     - CPU at 50 ns (s)
     - 100 kHz gain, 10 and 50 ns (ohm)
     - 100 kHz lag, 10 and 50 ns (deg)
   * - tt
     - 12.9
     - 5.5
     - 1252.3801, 1252.3792
     - 5.7648, 5.7657
   * - ss_cold
     - 15.7
     - 3.8
     - 1350.8057, 1350.8041
     - 8.1289, 8.1300
   * - ff_hot
     - 12.3
     - 4.6
     - 1140.1596, 1140.1594
     - 3.5980, 3.5988

A 100 ns cap moved the gain at tt by 0.02% and was not taken. The 400 kHz tone moved by
up to 0.02% and 0.04 degrees at 50 ns; the procedure solves from 100 kHz alone. The chain
bench's transient took the same cap, with the same transimpedance to 0.1 ohm at ff_hot.

With all five blocks extracted a shot costs more: 9.2, 8.3, 7.0 and 7.5 s of CPU for
shots of the c424e36 run at tt, ss_cold at 105 C, ff_hot at 25 C and ss_cold at -40 C,
rerun alone. That run of signoff/resmira.toml took 1108 s wall and 7387 s of CPU (123
CPU-minutes) on 8 cores, with 531 trim shots among its benches. The block
configurations took 526 s of CPU (core), 239 (phase), 221 (tia), 192 (vmid), 33 (bias)
and 31 (driver), each on one core (0d661fc). make signoff runs resmira.toml on every core
and beside it the other configurations one after the other on one core each, since most
of their time is single-threaded DRC.

The clean-clone .ci/run at 70a8e99 took 23.5 minutes wall and 132 CPU-minutes (user plus
sys) on 8 cores, against 215 at 0065036 and the budget of 180: resmira.toml 110
CPU-minutes in 18.2 minutes wall, and beside it core.toml 10.0 (10.8 minutes wall, 639 s
of it DRC on one core), phase.toml 3.4, tia.toml 3.4, vmid.toml 2.8, bias.toml 0.5 and
driver.toml 0.5; the build and pytest took the rest.

Crossed corners
---------------

``make crossed`` runs startup, stability, thd at 1.62 V and trim at four crossings of
transistor, passive, supply and temperature extremes (benches/crossed.toml) and writes
runs/crossed.md. At 8a63ef7, with every block extracted, every amplifier stays stable
(51.2 degrees at worst, the driver at ff, 1.62 V, 105 C with resistors and capacitors
low), the bias starts within 11.0 us and THD is -71.5 dBc at worst. The trim is where
the crossings bite:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Crossing
     - Trim at 25 C (codes gain, phase; 1.62 and 1.98 V)
     - Trim at the corner's own temperature
   * - ss, 1.62 V, -40 C, R and C low
     - 0, 13 both (untrimmed 1075 ohm); 0 spare codes, so trim_spare_25c is missed
     - gain 1217.8 ohm at code 0, untrimmable; phase 5.49 degrees at code 13
   * - ff, 1.62 V, 105 C, R and C high
     - 54, 2 both
     - gain code 63, no spare code; phase code 1
   * - ff, 1.62 V, 105 C, R and C low
     - 3, 12 and 13
     - 10, 11
   * - ss, 1.98 V, 105 C, R and C high
     - 51, 2 both
     - 61, 1

The earlier record, at e5ad854 with only the TIA drawn, had the same gain codes; the
re-centred C0 moved the phase codes by one at most.

ss with low resistors gives the least untrimmed gain (1075 ohm at 25 C, against 1090 at
ff with low resistors, because the slower TIA loses more coil current), and ff with high
resistors at 105 C the most (1467 ohm). Between them the need is 1.31 at 25 C and 1.40
at the corners' own temperatures. The locked corners and their samples already use gain
codes 2 to 62, so the ladder can't be moved to give ss with low resistors a spare code
at 25 C, and at -40 C its need is past the ladder's reach of 1.39. The earlier record
(97ffb28) found the same ends with the first-cut TIA. A base of 4.5
units would give the ladder a reach of 1.44 with steps of 0.48 to 0.69%, so the gain end
can be mended; the phase end can't within a 4-bit bank and the 0.3 degree window,
because the step at the slow end is already 0.6 degrees. The miss is listed in
signoff/pending as crossed.ss_cold_rclow.

Supply rejection
----------------

psrr is a stretch row (at least 40 dB) and reads about 22 dB. The diagnosis deck
benches/psrr_split.sp feeds each block from its own 0 V source and puts the 100 kHz
ripple on one block at a time (``signoff sim signoff/resmira.toml psrr_split``,
schematic TIA):

.. list-table::
   :header-rows: 1

   * - Ripple on
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - TIA
     - 20.3
     - 20.4
     - 20.0
   * - phase stage
     - 37.2
     - 38.8
     - 37.5
   * - bias
     - 49.6
     - 48.7
     - 50.3
   * - driver
     - 48.1
     - 45.9
     - 49.9
   * - vmid
     - 83.8
     - 79.2
     - 90.2

That was the first cut. The TIA set the figure: its supply error, referred to its
input, is multiplied by its noise gain at 100 kHz (about 40, Rf over the coil's
reactance), so 40 dB at the output needs about 72 dB from the TIA alone. Once the
specification was built, the 40 dB was split (phase stage and driver 50 dB each, bias
52, the TIA the rest) and each block was mended; the attempts are under each block
above (TIA supply rejection, amplifier, bias), and the bank's switch wells moved to
vmid. psrr_split now reads (``signoff sim signoff/resmira.toml psrr_split`` at e5ad854,
TIA extracted):

.. list-table::
   :header-rows: 1

   * - Ripple on
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - TIA
     - 48.1
     - 45.7
     - 48.8
   * - phase stage
     - 59.2
     - 56.9
     - 55.4
   * - driver
     - 59.2
     - 56.9
     - 55.4
   * - bias
     - 66.7
     - 64.6
     - 68.4
   * - vmid
     - 84.3
     - 81.9
     - 88.8
   * - whole supply (row psrr, make test at 8aa3dcc)
     - 48.9
     - 46.4
     - 49.6


Model
-----

model/resmira.va holds the bench coil and the front end, and model/fit.py (the model
bench) takes its parameters from block simulations at each corner with the extracted
TIA. The ladder's conductance and Cf come from one AC run of the core with a current
source at iin, for every gain code at 10 kHz. The phase stage is measured in place:
Yfb/Yin from its node voltages is a straight line in the bank's capacitance, whose table
comes from the phase stage itself, driven at in with fb held, so the drawn bank's wiring
counts and fb's own load does not. Its slopes and intercepts give Cin, Rin, Rfb and
C0. Rin and Rfb found this way agree within 0.03% with the kit's resistors as drawn,
which the bench reads from the phase cell's netlist (the resistors between cin, vg and
fb), so a change of unit width or length there needs no change in fit.py. The driver's
Rin and R_aa are read from the driver cell the same way.

Each amplifier is measured in the same run with an ammeter between its output and its
feedback return, and then in three more AC runs that each inject a current at one
output. Its output current is the ammeter's plus the next stage's input (from that
stage's fitted elements), so the two runs give the unloaded gain and the output
impedance Z at every frequency. The model's rout is the real part of Z at the tone: 61
ohm for the TIA at tt (flat within 1 ohm from 10 kHz to 10 MHz), and for the small
amplifiers the mean of the two cells' values, 321 ohm at tt, where Z still has a
reactive part of about -540 ohm from the dominant pole. The gain is then taken with
rout's share of the load added back, so the model's rout and load give back the gain
measured in place. A0 is its value at 10 Hz, the dominant pole puts the gain right at
the tone, and the second pole follows the phase from 1 MHz up to a gain of 3, measured
against the pair's input difference because the references carry a little signal
through the pairs' capacitance.

C_in is the TIA's capacitance from inn to ground at the tone with its output held by a
1 MF capacitor and vmid_tia by a source, the feedback current left out: 144.9 pF at tt
(C_in's 84 MIM units, the pair and the switches). Through its tail the pair also carries
1.46% of inn onto vmid_tia at the tone, which the model gives by c_pair from iin to
vmid_tia (3.0 pF with the vmid cell's 204 pF); c_in is the rest. Without c_pair the
model's virtual ground was 1.4% too quiet.

The TIA's clipping comes from a DC sweep of the current into iin to the overload's peak
(2 mA). Where the virtual ground is more than 0.1 V off, the output lies on a straight
line from each rail: within 17 mV of the rail at no current, and then 3.8 ohm times the
current sinking and 49 ohm sourcing at tt. The current is taken through the ladder,
because near 2 mA sourcing inn falls below vss and the switches' junctions take part of
the source's current. The old fit took the swing at 3 mA, 94 mV below vdd, which held
the model's overload top 70 to 78 mV low. In the model the output current is held between the two clip lines, and stage one may
run 0.3 V past the rails, so a clipped output follows the clip line and not rout.

The small amplifiers' slew comes from the driver cell with a 1 V step at its input: 60
V/us falling and 42 V/us rising at tt, and the model takes the mean for both. The
amplifiers are not fitted for clipping. They take the TIA's swing with no current
limit of their own, because only tia_out is compared in overload.

At power-up vmid_tia stays near ground for milliseconds while the coil holds inn near
ground, and the new OTA, starved, then parks its output at 0.53 V (tt), sourcing 0.41 mA
into the ladder. The old OTA sat at the rail there. The state is reached only through
the supply ramp: an operating point of the same block finds the output at 2 mV, so the
bench takes it from a 50 us transient of the TIA block with the supply ramped over 10 us
(0.45 to 0.58 V over the corners). The model's starved stage one settles within 0.1 us
towards tia_rest, which puts the output there, and its gain falls away with its tail.

.. list-table::
   :header-rows: 1
   :widths: 24 24 26 26

   * - Attempt
     - Missed
     - Cause
     - Fix
   * - Output stage with a current limit (tanh) after the rail clamp
     - No operating point with the fitted swings; only the default 0.15 V converged
     - A clamped guess saturated the output's tanh, so Newton lost the loop
     - Slew (stage one's limited current) is the only limit; the clamps keep a 1e-3
       slope outside
   * - Two poles fitted by least squares from 1 kHz up
     - Nothing, but gain_error_pct was 0.17 to 0.22% (tt, ss_cold, ff_hot)
     - The TIA's gain at 100 kHz came out 7% high, because a doublet between 1 and
       20 kHz pulled the fit, and the coil loses about 4% of its current into Rf/A
     - A0 at 10 Hz, the dominant pole set by the gain at 100 kHz, the second pole by
       the phase above 1 MHz; 0.04 to 0.07%
   * - Amplifiers with no input range
     - Power-up's first 100 us against the transistors (make powerup): the model's
       TIA followed the signal while the transistors' sat at its rail
     - With vmid_tia still near 0 V, the nfet pair's tail has no headroom
     - An input floor, fitted as the lowest reference that each cell follows within
       20 mV (TIA 0.27 to 0.39 V, amplifiers 0.33 to 0.46 V over the corners)
   * - The input floor cutting stage one off entirely
     - make trim-stats: 233 of 3000 model parts found no operating point, and ngspice's
       transient fallback left vmid_tia near 0 V
     - From a guess near ground the floor took the gain away, so Newton lost the loop
     - A thousandth of the stage is kept below the floor
   * - Overload as a 2 mA step straight into iin
     - No comparison: the transistor chain rang before the step
     - With iin open the TIA loop has no margin (below)
     - The overload is a primary burst through the bench coil
   * - TIA with C_in at iin and the fitted rout of 61 ohm taken out of the gain
     - Nothing, but gain_error_pct rose from 0.015 to 0.050% at tt, with the model's
       virtual ground 1.41% too quiet at the tone
     - vmid_tia follows inn by 1.46% at the tone through the pair's tail, which the
       model's quiet reference left out. The old rout of 10 ohm, counted twice because
       the gain was fitted with its load, had hidden about half of it
     - c_pair from iin to vmid_tia, from the share measured in place (0.0006% at tt)
   * - Second pole fitted from 1 MHz wherever the gain with rout taken out exceeds 3
     - dr_f2 of 32 MHz against none below 300 MHz before
     - Above the crossing Z is no longer rout, and the gain with rout taken out rises
       again (6 at 188 MHz)
     - The band stops where that gain first falls below 3
   * - Clamps to the rails as conductances on the output, behind rout of 61 ohm
     - Overload low level 41 mV against 3 mV on the transistors, at tt
     - A sinking output sits rout times its current above the rail, so a clamp that acts
       only beyond the rail never engaged
     - The output current is held between the clip lines, stage one 0.3 V past the rails
   * - Stage one clamped by a fixed 1 mS
     - overload_difference_mv 46 to 52 and recovery 57.9 us against 56.8 on the
       transistors, at tt
     - With the new OTA's c1 of about 220 pF, stage one's limited current of 5 mA wound
       it 2.8 V past the rail, and the output left the rail 0.15 us late each half cycle
     - The clamp takes stage one's whole current within about 30 mV (9.7 mV and 57.5 us)
   * - Starved TIA resting at ground, as for the old OTA
     - make powerup: from 20 to 100 us the model's tia_out sat 0.53 V below the
       transistors' (0.001 to 0.09 V against 0.533 V)
     - The new OTA, starved with inn held by the coil, parks its output at 0.53 V
     - tia_rest, fitted from the ramped block (largest difference after 20 us 4.8 mV)
   * - tia_rest with a starved stage one settling within 0.1 us
     - make trim-stats: 85 of 3000 model parts found no operating point
     - The starved stage one's conductance rose to settle fast, but its current limit
       did not, so it could move only 2.4 mV about rest and Newton lost the loop from a
       guess near ground
     - The current limit rises with the conductance
   * - The same with the transconductance raised as well, so the starved gain stayed a
       thousandth of A0
     - make powerup: from 20 to 100 us the model's tia_out swung 0.06 to 1.36 V with the
       coil's signal, against 0.533 V on the transistors (825 mV apart)
     - A starved gain of 180 at a bandwidth of about 300 MHz follows inn's 13 mV at
       100 kHz from rail to rail, while the starved transistors hardly respond
     - The transconductance stays tail times A0 over r1, so the starved gain falls
       away; all 3000 parts trimmed and tia_out within 3.3 mV after 20 us
   * - The small amplifiers starved the same way, resting at ground
     - make powerup: out 452 mV from the transistors after 20 us, against 345 mV
     - Pulled to ground, the starved driver left ground later than with r1 alone, while
       the transistors' driver output leaves it at about 50 us
     - They keep r1 alone (331 mV)
   * - Noise scale factors of vmid_tia and the phase resistors as fitted since 353da4e
     - Nothing, but the model's noise was 2.5 to 3.2% low; a refit after changing the
       file's defaults moved vmid_tia_noise from 1.01 to 1.63 with nothing else changed
     - The runs that give each source its unit share used the file's defaults for both
       factors, so each fit was a ratio to the defaults (0.86 to 1.16 at 986c96b, with
       1.63 in the file)
     - Both factors set to 1 in those runs (1.3 to 1.5% low, the driver's amplifier and
       the bias cell having no source in the model)

The overload check runs three cycles of 100 kHz at five times full scale through the
bench coil into both the transistor chain and the model. Both TIAs clip within 6 mV of
each other, and both outputs come back to rest about 57 us after the burst, because the
coil loop took a DC current while the virtual ground was lost. This is the mechanism of
power-up in design review finding 8, and the model follows it within 1.4 us at every
corner (table below).

The figures below are the model bench with the extracted TIA (``signoff sim
signoff/resmira.toml model --corner CORNER --samples 0 -j 1``), before this fit at
986c96b and after it. Before, the model had no C_in, rout of 10 ohm and the swing at 3 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - gain_error_pct
     - 0.0154
     - 0.0006
     - 0.0172
     - 0.0005
     - 0.0125
     - 0.0000
   * - phase_error_deg
     - 0.0006
     - -0.0008
     - 0.0000
     - -0.0011
     - 0.0013
     - 0.0000
   * - noise, transistors and model (uV)
     - 131.5, 127.8
     - 131.5, 129.7
     - 125.5, 122.3
     - 125.5, 123.9
     - 136.6, 132.3
     - 136.6, 134.6
   * - recovery, transistors and model (us)
     - 56.84, 57.11
     - 56.84, 57.52
     - 56.66, 57.17
     - 56.66, 58.01
     - 56.61, 56.55
     - 56.61, 57.34
   * - overload_difference_mv
     - 68.0
     - 9.7
     - 32.0
     - 12.0
     - 15.4
     - 10.8
   * - overload top, transistors and model (V)
     - 1.772, 1.703
     - 1.772, 1.775
     - 1.596, 1.526
     - 1.596, 1.602
     - 1.946, 1.868
     - 1.946, 1.947

The model's noise is 1.3 to 1.5% low at every corner. At tt the transistor run puts 33.9
uV on the driver cell against 27.9 uV from the model's three driver resistors, so its
amplifier gives about 19 uV, and the bias cell gives 10.5 uV. No model source stands for
either.

The TIA with its input open
---------------------------

The first cut had a phase margin of -53 degrees at tt with no coil at iin, crossing at
170 MHz, and its output oscillated. Without the coil's 100 pF and the 47 uF, the
feedback factor at high frequency was Cf over Cf and the pair's own capacitance, near
0.7, against about 0.2 with the coil. C_in now holds it near the bench coil's (TIA
source range, above), and the row source_stability covers the open input. In
``make sources`` a 1 pC kick at inn with the input open settles within 1 mV in about
140 ns at tt, with no ringing left at the end of the run (runs/).
