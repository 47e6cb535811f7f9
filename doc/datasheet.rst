Resmira datasheet
=================

Resmira is a current-sense front end for a Rogowski coil, built on SKY130 for
inverter and ultrasonic-drive controllers. The coil drives a virtual ground, so its
own inductance integrates di/dt and the chain needs no integrator. A transimpedance
amplifier (TIA) with a trimmed res_high_po ladder sets the transimpedance to 1250 ohm.
A band-pass phase stage with a trimmed MIM bank sets a lag of 5.71 degrees at 100 kHz,
which matches the companion voltage channel. An inverting driver with an anti-alias
pole feeds the ADC's 2 pF sample capacitor. Full scale is 0.4 A peak in the primary,
which is 0.4 mA in the coil's secondary and 0.5 V peak at the output.

Resmira runs from one supply of 1.62 to 1.98 V over -40 to 105 C and draws about
2.3 mA. Both trims are static pins, set once at production test by the procedure in
trim/.

Block diagram
-------------

::

    i_p --> coil 1:1000          47 uF          tia                phase               driver         R_aa
    (bench) 50 uH, 1 ohm, 100 pF --||-- iin --> [ OTA + ladder ] -+-> [ HP in, RC fb ] -+-> [ x(-1) ] -+-/\/\--+--> out
                                                 g5..g0            |   p3..p0 (bank)   |              |        |
                                    C_in 139 pF  Cf 32 pF          tia_out             ph_out         drv    C_aa + ADC 2 pF
    bias --> 10 uA to each amplifier     vmid --> phase, driver     vmid_tia (30 Mohm, 200 pF) --> TIA only

The transimpedance is H = V(out) / (I_p / 1000), measured with the bench coil between
the primary current and iin. The lag is 180 degrees less the phase of H. Both figures
include the coil's own low corner and the current that the coil loses into the TIA's
input impedance, and the production trim calibrates both.

The bias cell is a beta multiplier with a start-up branch and gives 10 uA to each
amplifier. The TIA holds C_in of 139 pF from iin to ground, so its loop is stable with
the input open or with any coil up to 330 pF of self-capacitance. The mid-rail cell divides the supply with res_high_po and filters it with
MIM capacitors. A second RC section (vmid_tia) feeds the TIA alone, because any signal
on the TIA's reference is multiplied by its noise gain. The phase stage has a 2 kHz
high-pass input and a feedback RC pole whose capacitance is the trim bank.

Pins
----

The pins are those of the subcircuit resmira in spice/resmira.spice.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - Ground and substrate
   * - iin
     - analog input
     - Coil secondary, through the external 47 uF blocking capacitor. The TIA holds it
       at vmid_tia, about half the supply.
   * - out
     - analog output
     - To the ADC, 0.5 V peak at full scale about half the supply. The anti-alias RC is
       inside, and the load is the ADC's 2 pF.
   * - g5 g4 g3 g2 g1 g0
     - static input
     - Gain trim code, active high, g5 the most significant bit. A high bit adds its
       branch's conductance to the ladder, so a higher code gives less gain.
   * - p3 p2 p1 p0
     - static input
     - Phase trim, active low, p3 the most significant bit. A low bit switches its bank
       units in, so the phase code is 15 less the pin value, and a higher code gives
       more lag.

The trim pins carry no logic and must be tied to vdd or vss. The nominal codes, which
give 1250 ohm and 5.71 degrees at the typical corner, are gain 28 and phase 6
(benches/codes.spice).

Pin map of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn macro is resmira_core, 960.9 x 877.0 um (0.843 mm2), with its LEF from
``make layout`` (build/layout/resmira_core/resmira_core.lef) and the xschem symbol
xschem/resmira.sym for resmira. resmira_core brings out each amplifier's output and its
feedback return, and each bias output and the amplifier input that it feeds, as
separate pins. The level above must join tia_out to tia_fb, ph_out to ph_fb, drv to
drv_fb, bias_tia to ib_tia, bias_ph to ib_ph and bias_drv to ib_drv, as resmira does.
Positions are the pins' centres in um from the core's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 54

   * - Pins
     - Layer
     - Edge
     - Position
   * - vdd
     - metal 5
     - top
     - rail 3 um wide along the whole top edge, y 874.0 to 877.0
   * - vss
     - metal 5
     - bottom
     - rail 3 um wide along the whole bottom edge, y 0 to 3.0
   * - iin, ib_tia, tia_out, tia_fb
     - metal 2
     - left
     - y 265.1, 270.7, 281.1, 197.6
   * - g5, g4, g3, g2, g1, g0
     - metal 4
     - bottom
     - x 117.4, 119.2, 140.0, 156.0, 166.9, 174.2
   * - p0, p1, p2, p3, ph_fb, ph_out, ib_ph, ib_drv
     - metal 3
     - top
     - x 600, 602, 604, 606, 608, 610, 612, 614
   * - out, drv, drv_fb
     - metal 3, metal 3, metal 2
     - right
     - y 687.0, 718.2, 726.5
   * - bias_tia, bias_ph, bias_drv
     - metal 3
     - right
     - y 830.4, 833.6, 836.8

Electrical characteristics
--------------------------

Every figure in the table below comes from one run of ``signoff run
signoff/resmira.toml`` at commit c424e36, which ended SIGNOFF PASS with every binding
row met. In every row the five blocks (bias, vmid, TIA, phase stage and driver) are
their extracted layouts (Magic, C only, fingers merged by layout/merge.py), joined by the
hand SPICE top level. The bench that makes each row is named in parentheses.

Min and Max are the least and greatest figure over every corner, condition, code and
mismatch sample that the row covers. Typ is the figure at tt. Where a row has several
points at tt it gives their range, and for mismatch samples it gives the median (the
mean for offset). A row that the specification judges at one corner only has no Min or
Max. Gain and phase are judged after trim at each point's own process, supply and
temperature.

.. list-table::
   :header-rows: 1
   :widths: 14 30 11 8 9 8 6 8 10

   * - Row
     - Conditions (bench)
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - From
     - Status
   * - gain
     - Transimpedance at 100 kHz after trim, 25 C, 1.62 V and 1.98 V (trim)
     - 1243.75 to 1256.25
     - 1248.6
     - 1250.8 and 1251.8
     - 1251.8
     - ohm
     - extracted
     - met
   * - phase
     - Lag behind inversion at 100 kHz after trim (trim)
     - 5.41 to 6.01
     - 5.557
     - 5.782
     - 5.782
     - deg
     - extracted
     - met
   * - flatness
     - Largest gain deviation from 20 kHz to 200 kHz against 100 kHz, after trim (trim)
     - at most 0.5
     - 0.118
     - 0.129
     - 0.152
     - dB
     - extracted
     - met
   * - noise
     - Output noise from .noise, integrated from 20 kHz to 1 MHz (noise)
     - at most 180
     - 127.3
     - 132.6
     - 136.6
     - uV rms
     - extracted
     - met
   * - thd
     - 0.5 V peak at the output, 100 kHz, 1.62 V (thd)
     - at most -54
     - -79.5
     - -79.5
     - -72.6
     - dBc
     - extracted
     - met
   * - trim_coverage
     - Spare codes each way after trim, ss_cold at 1.62 V, -40 C and 105 C, 30
       mismatch samples each (trim)
     - at least 1
     - 1
     - not run at tt
     - 2
     - codes
     - extracted
     - met
   * - supply
     - Supply current with a full-scale 100 kHz input, tt only (supply)
     - at most 3.6
     - 
     - 2.27
     - 
     - mA
     - extracted
     - met
   * - model_agreement
     - Model against transistors, gain at 100 kHz through the bench coil, nominal
       codes (model)
     - -0.5 to 0.5
     - -0.0007
     - -0.0003
     - -0.0001
     - \%
     - model against extracted blocks
     - met
   * - drift (stretch)
     - Gain change from a 25 C trim to -40 C and 105 C (drift)
     - -2 to 2
     - -2.70
     - -2.70 and +4.45
     - +4.46
     - \%
     - extracted
     - missed
   * - psrr (stretch)
     - Supply rejection at 100 kHz, nominal codes (psrr)
     - at least 40
     - 47.0
     - 49.6
     - 50.4
     - dB
     - extracted
     - met
   * - offset (stretch)
     - Output offset before trim, mean and 3 sigma of 30 mismatch samples at tt (offset)
     - none
     - -7.65
     - -0.58
     - +6.49
     - mV
     - extracted
     - measured
   * - function_typical
     - Transimpedance at 100 kHz and full scale, nominal codes, whole circuit in
       transient, tt only (chain)
     - 1212.5 to 1287.5
     - 
     - 1252.4
     - 
     - ohm
     - extracted
     - met
   * - function
     - The same at every corner (chain)
     - 1050 to 1450
     - 1140.0
     - 1252.4
     - 1351.3
     - ohm
     - extracted
     - met
   * - tia_stability
     - TIA phase margin with the bench coil, gain codes 0, 34 and 63 (stability)
     - at least 45
     - 60.8
     - 62.6 to 66.2
     - 66.2
     - deg
     - extracted
     - met
   * - phase_stability
     - Phase stage phase margin, phase codes 0, 7 and 15 (stability)
     - at least 45
     - 75.3
     - 77.1 to 80.2
     - 80.3
     - deg
     - extracted
     - met
   * - driver_stability
     - Driver phase margin with the anti-alias pole and 2 pF (stability)
     - at least 45
     - 51.5
     - 53.5
     - 55.7
     - deg
     - extracted
     - met
   * - startup
     - Bias settling within 1% after a 10 us supply ramp from 0 V (startup)
     - at most 50
     - 8.2
     - 9.5
     - 11.16
     - us
     - extracted
     - met
   * - ladder_dnl
     - Largest gain-step error of the trim ladder, 30 mismatch samples at tt (ladder)
     - at most 0.5
     - 0.014
     - 0.085
     - 0.240
     - LSB
     - extracted
     - met
   * - trim_spare_25c
     - Spare codes each way after trim at 25 C, 1.62 V and 1.98 V, every corner, the
       project's own row (trim)
     - at least 1
     - 2
     - 6
     - 6
     - codes
     - extracted
     - met
   * - trim_spare_fast
     - Spare codes each way after trim, ff_hot at 25 C and 1.62 V, 30 mismatch
       samples, the project's own row (trim)
     - at least 1
     - 2
     - not run at tt
     - 3
     - codes
     - extracted
     - met
   * - source_stability
     - TIA loop margin with the input open and coils of 0, 22, 100 and 330 pF,
       gain codes 0, 34 and 63, the project's own row (source)
     - at least 45
     - 50.5
     - 57.4
     - 61.8
     - deg
     - extracted TIA alone
     - met

The corners are those of the specification. Each row holds at every corner that it
names, over the conditions and samples in its Conditions column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - -40
     - high
   * - ff_hot
     - fast
     - 1.98
     - 105
     - low

Source range
~~~~~~~~~~~~

The TIA's loop depends on what drives iin. Above the coil's self-resonance the source
is a capacitance, and the feedback factor is Cf over Cf, C_in and that capacitance.
C_in keeps it near the bench coil's with the input open, and Cf keeps a 330 pF coil's
crossing above the Cf zero. The table gives the phase margin of the TIA alone (Tian
probe at its out and fb join, extracted TIA, worst of gain codes 0, 34 and 63) with the
bench coil's self-capacitance changed. The rows to 330 pF are the source bench of the
run at c424e36 (row source_stability); 470 pF and 1 nF are from ``make sources`` at
e5ad854 (runs/sources_e5ad854.md), with the same TIA, and are not held to a limit.

.. list-table::
   :header-rows: 1

   * - Source at iin
     - tt (deg)
     - ss_cold (deg)
     - ff_hot (deg)
   * - Input open
     - 60.4
     - 64.9
     - 52.5
   * - Coil, 0 pF
     - 60.3
     - 64.9
     - 52.4
   * - Coil, 22 pF
     - 62.1
     - 65.7
     - 55.1
   * - Coil, 100 pF (bench coil)
     - 63.0
     - 66.0
     - 57.0
   * - Coil, 330 pF
     - 57.4
     - 61.8
     - 50.5
   * - Coil, 470 pF
     - 53.8
     - 58.8
     - 46.6
   * - Coil, 1 nF
     - 43.7
     - 49.4
     - 36.7

So the TIA keeps 45 degrees with its input open and with coils of up to about 470 pF at
every corner. With the input open and the supply on, a 1 pC kick at iin settles within
1 mV in 141 ns at tt (``make sources``), so a pulled connector leaves no oscillation.

Supply rejection by block
~~~~~~~~~~~~~~~~~~~~~~~~~

The psrr row ripples vdd at 100 kHz and reads the output. The diagnosis bench
psrr_split feeds every block from its own supply and ripples one at a time, at the
nominal codes (``signoff sim signoff/resmira.toml psrr_split`` at 0d661fc, every block
extracted; the last line is the psrr row of the run at c424e36). A block's figure is the
output ripple that its supply alone causes.

.. list-table::
   :header-rows: 1

   * - Ripple on
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - TIA
     - 48.4
     - 45.9
     - 49.1
   * - phase stage
     - 59.0
     - 56.8
     - 55.3
   * - driver
     - 59.2
     - 56.9
     - 55.4
   * - bias
     - 63.0
     - 61.0
     - 64.7
   * - vmid
     - 88.7
     - 84.8
     - 97.2
   * - whole supply (row psrr)
     - 49.6
     - 47.0
     - 50.4

The TIA sets the whole figure. At 100 kHz 10 mV of ripple on vdd gives about 45 uV at
the output at ss_cold. The first cut read 20 dB; the design notes give each step. The
drawn bias lost about 3.7 dB against its schematic, all of it capacitance on its pc
line, and still leaves 9 dB to its 52 dB share.

Typical performance
-------------------

The figures below are drawn by doc/plots.py (``make plots``), which reads the files
that the benches leave in a sign-off run's folder and the records in runs/. The curves
from the sign-off run (c424e36) have all five blocks extracted; the records in runs/
(e5ad854) have the TIA extracted and the other blocks as schematics. The layout picture
is drawn by layout/plot.py.

.. figure:: transimpedance.png

   Transimpedance with the bench coil at each corner's own supply and temperature, at
   the nominal codes and after trim. From the trim bench's sweeps in the run at
   c424e36.

After trim the three corners lie within 0.5% of each other at 100 kHz and fall by 3 dB
between 0.91 and 1.13 MHz. Before trim ss_cold is 8% above 1250 ohm and ff_hot 9% below,
which is the spread that the gain ladder takes out.

.. figure:: phase_lag.png

   Phase lag behind inversion, from the same sweeps. At 20 kHz the chain leads (negative
   lag) because of the coil's corner and the 2 kHz high-pass.

.. figure:: noise_density.png

   Output noise density with the bench coil at the nominal codes, from the noise bench
   in the run at c424e36. The integrals are those of the noise row.

The density falls with frequency because the TIA's noise gain is about Rf over the
coil's reactance (about 200 at 20 kHz and 40 at 100 kHz).

.. figure:: thd_amplitude.png

   THD over harmonics 2 to 6 against output amplitude at 100 kHz and 1.62 V, at each
   corner's process and temperature. From ``make thd-sweep`` at e5ad854
   (runs/thd_sweep_e5ad854.md).

THD stays below -72 dBc up to full scale and reaches -64.2 dBc at 0.6 V peak (ff_hot),
20% beyond full scale.

.. figure:: trim_codes.png

   Trimmed gain and phase codes of every trim in the run at c424e36, the 30
   mismatch samples at ss_cold (1.62 V, -40 C and 105 C) and at ff_hot (1.62 V, 25 C)
   among them. The axes span the full code ranges.

The gain codes run from 2 (ff_hot, 25 C) to 62 (ss_cold, 105 C) and the phase codes
from 1 (ss_cold, 105 C) to 13 (ff_hot, 25 C), so every trimmed point keeps a spare code
each way.

Trim
----

The tester (trim/) puts two tones into the primary through the coil, 0.2 A at 100 kHz
and 0.1 A at 400 kHz, starting at a zero crossing of both. The coil loop rings after the
first edge, so it fits both tones together with an offset and a slope over five cycles
of 100 kHz from 20 us on. Each such capture is a shot.

The procedure runs as follows:

1. A shot at the nominal codes (gain 28, phase 6).
2. A shot with the gain code moved by 16 and one with the phase code moved by 6, each
   toward the middle of its range.
3. A fit of the chain near the trimmed point. The ladder is linear in conductance, so
   1/H is a straight line in the gain code. The bank is linear in capacitance, so the
   phase-stage pole at the tone is ``x = a (7.74 + p)`` for phase code p, with C0 worth
   7.74 bank units (eight cells of 5.19 um against the bank's 5.28 um unit). For gain code g the fit is ``1/|H| = (alpha + beta g) sqrt(1 + x^2)``
   and ``lag = lag0 + gamma (g - g_ref) + atan(x)``.
4. Both codes solved together from the fit (the two equations are coupled, so we
   alternate between them), then rounded and held inside their ranges.
5. A verify shot at the solved codes, and one at the neighbouring codes toward each
   residual. The shot whose worse error, as a share of its window, is least is kept.

The windows are 1250 ohm within 0.5% and 5.71 degrees within 0.3 degrees. A phase code
that saturates keeps the gain result and says so in the record. Production trims at
25 C, and the row trim_spare_25c holds every corner at that temperature to a spare code
each way.

The trim record is JSON, one per part:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Contents
   * - conditions
     - What the tester knew of the point (corner, process, vdd, temp, seed)
   * - status
     - trimmed, phase out of range, gain missed or phase missed
   * - codes
     - The gain and phase codes set
   * - solved
     - The real-valued codes from the fit
   * - before, after
     - Gain (ohm) and lag (deg) at 100 kHz and 400 kHz and the fit's residual (%), at
       the nominal codes and at the codes set
   * - windows_met
     - Whether each window is met
   * - spare_codes
     - Codes left beyond the set ones in the nearer direction, over both trims, or null
       where a window was missed
   * - model
     - alpha, beta, a, lag0, gamma and g_ref of the fit
   * - shots
     - Every shot in order, with its codes and the same figures as before and after
   * - notes
     - Saturated codes, with the solved and set values

As an example, the sign-off run's trim at tt (c424e36) measured 1252.4 ohm and 5.782
degrees at the nominal codes, solved 28.40 and 5.85, and kept gain code 28 with phase
code 6 (six spare codes). ``make trim`` trims one simulated part at
the typical corner from the schematics and prints its record.

Start-up and power-up
---------------------

The startup row ramps the supply from 0 V in 10 us and waits until every bias current
stays within 1% of its final value. Counted from the start of the ramp, the bias has
settled after 8.2 us at ff_hot, 9.5 us at tt and 11.16 us at ss_cold, against at most
50 us (run at c424e36, every block extracted). The drawn bias alone, into diode loads
like the amplifiers' (bias.toml), settles in 8.18, 9.46 and 11.12 us, and vmid_tia comes
within 1% of its final value 26.4, 31.9 and 37.8 ms after the ramp (vmid.toml).

The signal path takes far longer than the bias. vmid_tia rises with its 6 ms filter,
and until the 47 uF blocking capacitor has charged to it through the ladder, the TIA
sits starved near 0.53 V and passes no signal. On the model at tt (``make powerup``,
runs/powerup_e5ad854.md), with a full-scale 100 kHz primary current running
from the start of a 10 us supply ramp, the transimpedance is within 0.5% of its
settled 1252.3 ohm from 45.9 ms on. Allow 50 ms after power-up at tt before the output
is used. At ss_cold the output is still dead well beyond 50 ms: at the slow, cold end the
47 uF capacitor charges through the starved TIA far more slowly, so a system must wait
longer there.

.. figure:: powerup.png

   Power-up on the model at tt: the transimpedance fitted over each 100 us, and the
   first 100 us of the output on the model and on the transistors (TIA extracted) with
   the same ramp and current. Drawn by doc/plots.py from runs/powerup_e5ad854.csv.

Over the first 100 us the model leaves out the bias start-up, so its output differs
from the transistors' by up to 0.74 V during the ramp and 0.24 V after 20 us. Both
TIAs are held off by vmid_tia, which is still below 6 mV, and from 50 to 100 us both
TIA outputs sit at 0.53 V, the starved level that the model fits.

Application notes: the coil
---------------------------

The coil's resistance R and inductance L set a low corner at f_c = R / (2 pi L). Above
it the coil current is flat, and at a frequency f it leads by atan(f_c / f). R includes
the blocking capacitor's ESR and the TIA's input resistance R_f / A_0. For the bench
coil (50 uH, 1 ohm) f_c is 3.18 kHz, and the lead at 100 kHz is 1.82 degrees. The ESR
(10 mohm) and R_f / A_0 (about 0.1 ohm for a 1.3 kohm ladder at an A_0 of 82 dB) raise
the corner towards 3.5 kHz and the lead towards 2.0 degrees. The trim calibrates this
lead together with the rest of the chain, so its exact value matters only through the
trim range.

The blocking capacitor resonates with the coil near 3.3 kHz. At 100 kHz its reactance
is 0.034 ohm against the coil's 31.4 ohm, so it hardly moves the figures there.
The coil's 100 pF of self-capacitance resonates with L and C_in near 1.6 MHz. Above
that the TIA sees a capacitive source, and Cf sets its phase margin against C_in plus
the coil's capacitance. Any coil from none at all to about 470 pF keeps 45 degrees
(Source range, above); a coil with more self-capacitance must be checked with the
source bench.

As an example, take a coil of 100 uH and 3 ohm with the same 1000 turns. Its corner is
4.77 kHz and its lead at 100 kHz is 2.73 degrees, 0.91 degrees more than the bench
coil. The phase bank must add that as lag, about two of its steps. With the bench coil
the fast corner at 25 C already trims to phase code 13 (12 to 13 over its mismatch
samples), so this coil would push that end to code 15 with no spare code, and C0 would have to be
re-centred first. A
different turns ratio scales H by 1000 over the turns, and the gain ladder's reach of
about 1.39 is spent on the process corners, so it can't absorb one. To check a coil,
change benches/coil.spice and run the trim and stability benches at every corner.

Model agreement
---------------

model/resmira.va is a Verilog-A model of the bench coil and the front end for OpenVAF
(``make model`` compiles it for ngspice). It has the same pins as the subcircuit
resmira and carries the ADC's 2 pF itself. Each amplifier is two RC sections with its
A0, dominant and second poles, a slew limit, an input floor, an output resistance and
an output held between clip lines near the rails. The TIA's input carries C_in and the
pair's coupling onto vmid_tia. The ladder and the bank are tables of conductance and
capacitance per bit, and the TIA's input noise (white and flicker), vmid_tia and the
phase stage's resistors carry noise sized from .noise. The model bench (model/fit.py)
takes every parameter from block simulations at the corner, writes them as a model
card, and then runs the model and the transistors side by side. The figures below are
from the run at c424e36, with every block extracted; the bank's table comes from the
drawn phase stage.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - ss_cold
     - ff_hot
   * - Transistors, gain at 100 kHz (ohm)
     - 1252.4
     - 1351.0
     - 1140.1
   * - Model, gain at 100 kHz (ohm)
     - 1252.4
     - 1351.0
     - 1140.1
   * - gain_error_pct (row model_agreement)
     - -0.0003
     - -0.0007
     - -0.0001
   * - Lag, model less transistors (deg)
     - -0.0017
     - -0.0030
     - -0.0008
   * - Output noise 20 kHz to 1 MHz, transistors and model (uV)
     - 133.1, 129.8
     - 127.5, 124.5
     - 137.4, 133.7
   * - Recovery after a 5x overload, transistors and model (us)
     - 56.7, 57.5
     - 56.6, 58.0
     - 55.8, 57.3

The model's noise is 2.3 to 2.7% low. The driver's amplifier and the bias cell have no
noise source in it; the gap was 1.5% before the other blocks were drawn, and how the
drawn blocks share the rest has not been measured.

The overload check sends three cycles of 100 kHz at five times full scale through the
bench coil. Both TIAs clip, the blocking capacitor charges while the virtual ground is
lost, and the output comes back to rest over the next 56 us or so. That is the same
mechanism that sets the power-up time, and the model follows it within 1.6 us.

Long records
------------

Records too long for a sign-off run come from the model, each from its own make target
(``make pwm``, ``make powerup``, ``make trim-stats``), which leaves a CSV, a PNG and a
short table under runs/ named by the commit it ran at. Power-up is above. The records
were made at e5ad854, with the model fitted to the extracted TIA and the other blocks
as schematics, before C0 was re-centred for the drawn phase stage, and have not been
made again since.

PWM spectrum
~~~~~~~~~~~~

The primary current is the ripple of an inductive load switched at 20 kHz with 35%
duty (0.2 A peak about its mean) on a 1 kHz load current of 0.2 A peak, 0.4 A peak in
all, with harmonics of 20 kHz past 1 MHz. The model at tt and the nominal codes runs
12 ms, and the last 10 ms give the spectrum (runs/pwm_e5ad854.md). The ideal is
the companion channel's response, 1250 ohm and a 1 MHz pole (5.71 degrees at 100 kHz).

.. figure:: pwm_spectrum.png

   Output lines against the ideal, and the error of each harmonic from 20 to 200 kHz.
   Drawn by doc/plots.py from runs/pwm_e5ad854.csv.

At 100 kHz the error is +0.19% and +0.05 degrees. Over the band the gain stays within
0.14 dB of its 100 kHz value, and the phase error runs from -12.7 degrees at 20 kHz
(the coil's corner and the 2 kHz high-pass lead there) to +4.0 degrees at 200 kHz,
where the phase stage's pole lags more than a 1 MHz pole would. The specification
judges phase at 100 kHz only. The TIA stays linear throughout (0.61 to 1.17 V).

Trim statistics
~~~~~~~~~~~~~~~

``make trim-stats`` trims 3000 model parts at 25 C with the product's procedure
(trim/procedure.py), each shot an AC analysis of the model at the two test tones
(runs/trim_stats_e5ad854.md, seed 1). Each part draws its process position
between the ss_cold, tt and ff_hot fits, its supply between 1.62 and 1.98 V, the
res_high_po film within 12.5% and the MIM film within -14.1 to +15.4%, all uniformly
between their ends, so the shares describe coverage of the corners rather than a
production yield. Mismatch is drawn at the size that the 30-sample runs show (ladder
bits, bank units, 0.20% of gain and 0.012 degrees of lag).

.. figure:: trim_statistics.png

   Trimmed codes and residuals of the 3000 parts. Drawn by doc/plots.py from
   runs/trim_stats_e5ad854.csv.

Every part trimmed into both windows with a spare code each way. The gain codes used
run from 3 to 54 and the phase codes from 2 to 12. After trim the gain error has a
standard deviation of 0.157% (worst -0.462%) and the lag error 0.123 degrees (worst
0.262 degrees). Earlier runs, kept in runs/, were made on older designs or trees with
changes not yet committed; the model's attempts are in doc/design_notes.rst.

Known limits
------------

Gain drift is a stretch row and is missed. After a trim at 25 C the gain moves by
-2.70% at -40 C and +4.45% at 105 C at tt, against 2%, and the other corners are within
0.1 points of these (run at c424e36). Every resistor that sets the gain is one
res_high_po film, so the gain follows that film's temperature coefficient. A system that
needs the gain within 2% over temperature must correct it from a temperature reading of
its own.

The lag moves too after a 25 C trim: by the drift bench's phase_drift_deg (at 12365fb,
every block extracted) it moves -0.22 to -0.27 degrees at -40 C and +0.40 to +0.46
degrees at 105 C, against a window of +/-0.3 degrees, because the phase stage's
res_high_po feedback resistor sets its pole with the bank. So a part trimmed at 25 C can
leave the phase window at the temperature ends; at 105 C the typical part lags 6.20
degrees. The phase row holds because each point is trimmed at its own temperature.

At the slow end the phase bank's step is about 0.6 degrees, the whole width of the phase
window, so a part there trims into the window but not always to its middle. In the run
at c424e36 ss_cold at 25 C lands on phase code 2 at 5.828 and 5.799 degrees (1.62 and
1.98 V), and ss_cold at 105 C on code 1 over its 30 samples.

One crossed corner runs out of trim range. At ss with resistors and capacitors low,
1.62 V, the 25 C trims end on gain code 0, so trim_spare_25c reads 0, and at -40 C the
gain can't be trimmed (1217.8 ohm at code 0). The ladder's reach and the 4-bit
bank's span are short of what the crossed corners need with a spare code each way. This
was found by ``make crossed`` (runs/crossed.md, at 8a63ef7 with every block extracted)
and is listed in signoff/pending.

The output offset is not trimmed. Before trim it is -0.58 mV on average with a 3 sigma
spread of 7.1 mV over 30 mismatch samples at tt.

Layout
------

.. figure:: core_layout.png

   resmira_core, 960.9 x 877.0 um, drawn by layout/plot.py from
   build/layout/resmira_core/resmira_core.gds. Left, from the bottom: the TIA and the
   phase stage. Right, from the bottom: vmid, the driver and the bias.

Each block is drawn by its own Magic script from the kit's PCells, and layout/core.tcl
places the five cells and joins them with straight named wires over a supply grid of
metal 4 trunks in the channels and metal 5 rails along the bottom (vss) and top (vdd)
edges. vmid_tia and inn stay 10 um or more from tia_out's wire, and drv leaves at the far
right edge. The macro's LEF comes from Magic (``make layout`` writes
build/layout/resmira_core/resmira_core.lef), and signoff/core.toml holds the core to DRC
in both decks, LVS of the whole core (331 devices, 26 ports), the LEF check and
function_typical on the whole extraction (1252.4 ohm at tt).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (mm2)
     - Own row on its extraction, worst corner
   * - TIA
     - 551.6 x 327.5
     - 0.181
     - tia_loop 57.0 degrees (ff_hot)
   * - phase stage
     - 549.7 x 440.8
     - 0.242
     - phase_loop 74.7 degrees (ff_hot)
   * - vmid
     - 316.3 x 638.6
     - 0.202
     - vmid_settle 37.8 ms (ss_cold)
   * - driver
     - 222.6 x 117.3
     - 0.026
     - driver_loop 50.4 degrees (ss_cold)
   * - bias
     - 264.6 x 65.1
     - 0.017
     - bias_startup 11.1 us (ss_cold)
   * - resmira_core
     - 960.9 x 877.0
     - 0.843
     - function_typical 1252.4 ohm (tt)

The MIM arrays set the area. Their plates alone cover 0.27 mm2 of the core (0.11 mm2
in vmid, 0.10 in the phase stage and 0.05 in the TIA), and with their spacing they fill
most of those three blocks, which cover 0.67 mm2 of the core's 0.84.
