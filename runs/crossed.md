Crossed corners
===============

Made by ``make crossed`` (benches/crossed.py) at 97ffb28, with the TIA
extracted as signoff/resmira.toml lists it and the other blocks as schematics.
Benches: startup, stability, thd, trim; no mismatch samples. Each line is the sign-off
command's own output.

ss_cold_rclow
-------------

::

   trim ss_cold_rclow temp=25 vdd=1.62: gain_ohm=1245.8, phase_lag_deg=5.505, flatness_db=0.189, spare_codes=0, gain_code=0, phase_code=14, untrimmed_gain_ohm=1071, untrimmed_phase_lag_deg=2.9679
   trim ss_cold_rclow temp=25 vdd=1.98: gain_ohm=1247.5, phase_lag_deg=5.7835, flatness_db=0.2043, spare_codes=0, gain_code=0, phase_code=15, untrimmed_gain_ohm=1071.4, untrimmed_phase_lag_deg=2.9485
   trim ss_cold_rclow: gain_ohm=1210.8, phase_lag_deg=5.5239, flatness_db=0.1951, spare_codes=-1, gain_code=0, phase_code=15, untrimmed_gain_ohm=1042.5, untrimmed_phase_lag_deg=2.7657
   thd ss_cold_rclow vdd=1.62: out_peak_v=0.5, h2_dbc=-74.09, h3_dbc=-98.58, h4_dbc=-99.47, h5_dbc=-99.4, h6_dbc=-103.4, thd_dbc=-74.04
   stability ss_cold_rclow: tia_pm_deg=54.82..57.95, tia_g0_crossover_mhz=25.44, tia_g34_crossover_mhz=25.34, tia_g63_crossover_mhz=25.26, phase_pm_deg=80.12..85.16, ph_p0_crossover_mhz=40.08, ph_p7_crossover_mhz=41.41, ph_p15_crossover_mhz=42.36, driver_pm_deg=67.03, drv_crossover_mhz=29.88
   startup ss_cold_rclow: ib_tia_ua=10.18, ib_ph_ua=10.17, ib_drv_ua=10.17, bias_us=10.28
   row gain, met on the schematic: 1245.786 ohm (at least 1243.75, at most 1256.25) at ss_cold_rclow temp=25 vdd=1.62; 2 values from 1245.8 to 1247.5
   row phase, met on the schematic: 5.5239 deg (at least 5.41, at most 6.01) at ss_cold_rclow
   row flatness, met on the schematic: 0.1951 dB (at most 0.5) at ss_cold_rclow
   row thd, met on the schematic: -74.04 dBc (at most -54) at ss_cold_rclow vdd=1.62
   row tia_stability, met on the schematic: 54.82 deg (at least 45) at ss_cold_rclow; 3 values from 54.82 to 57.95
   row phase_stability, met on the schematic: 80.12 deg (at least 45) at ss_cold_rclow; 3 values from 80.12 to 85.16
   row driver_stability, met on the schematic: 67.03 deg (at least 45) at ss_cold_rclow
   row startup, met on the schematic: 10.28 us (at most 50) at ss_cold_rclow
   row trim_spare_25c, missed on the schematic: 0 codes (at least 1) at ss_cold_rclow temp=25 vdd=1.62; 2 values from 0 to 0, 2 outside
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ss_cold_rclow/spec

ff_hot_lowv_rchigh
------------------

::

   trim ff_hot_lowv_rchigh temp=25 vdd=1.62: gain_ohm=1250.5, phase_lag_deg=5.8155, flatness_db=0.1408, spare_codes=1, gain_code=52, phase_code=1, untrimmed_gain_ohm=1392.6, untrimmed_phase_lag_deg=8.8164
   trim ff_hot_lowv_rchigh temp=25 vdd=1.98: gain_ohm=1248.5, phase_lag_deg=5.7825, flatness_db=0.1409, spare_codes=1, gain_code=53, phase_code=1, untrimmed_gain_ohm=1397.4, untrimmed_phase_lag_deg=8.7919
   trim ff_hot_lowv_rchigh: gain_ohm=1251, phase_lag_deg=5.4123, flatness_db=0.1265, spare_codes=0, gain_code=62, phase_code=0, untrimmed_gain_ohm=1452.8, untrimmed_phase_lag_deg=9.2016
   thd ff_hot_lowv_rchigh vdd=1.62: out_peak_v=0.4997, h2_dbc=-62.98, h3_dbc=-72.38, h4_dbc=-81.29, h5_dbc=-85.69, h6_dbc=-95.27, thd_dbc=-62.43
   stability ff_hot_lowv_rchigh: tia_pm_deg=68.63..70.17, tia_g0_crossover_mhz=23.53, tia_g34_crossover_mhz=23.33, tia_g63_crossover_mhz=23.15, phase_pm_deg=91.31..101.4, ph_p0_crossover_mhz=35.36, ph_p7_crossover_mhz=30.45, ph_p15_crossover_mhz=29.33, driver_pm_deg=79, drv_crossover_mhz=20.47
   startup ff_hot_lowv_rchigh: ib_tia_ua=9.919, ib_ph_ua=9.913, ib_drv_ua=9.913, bias_us=8.9
   row gain, met on the schematic: 1248.515 ohm (at least 1243.75, at most 1256.25) at ff_hot_lowv_rchigh temp=25 vdd=1.98; 2 values from 1248.5 to 1250.5
   row phase, met on the schematic: 5.4123 deg (at least 5.41, at most 6.01) at ff_hot_lowv_rchigh
   row flatness, met on the schematic: 0.1265 dB (at most 0.5) at ff_hot_lowv_rchigh
   row thd, met on the schematic: -62.43 dBc (at most -54) at ff_hot_lowv_rchigh vdd=1.62
   row tia_stability, met on the schematic: 68.63 deg (at least 45) at ff_hot_lowv_rchigh; 3 values from 68.63 to 70.17
   row phase_stability, met on the schematic: 91.31 deg (at least 45) at ff_hot_lowv_rchigh; 3 values from 91.31 to 101.4
   row driver_stability, met on the schematic: 79 deg (at least 45) at ff_hot_lowv_rchigh
   row startup, met on the schematic: 8.9 us (at most 50) at ff_hot_lowv_rchigh
   row trim_spare_25c, met on the schematic: 1 codes (at least 1) at ff_hot_lowv_rchigh temp=25 vdd=1.62; 2 values from 1 to 1
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ff_hot_lowv_rchigh/spec

ff_hot_lowv_rclow
-----------------

::

   trim ff_hot_lowv_rclow temp=25 vdd=1.62: gain_ohm=1249.5, phase_lag_deg=5.7574, flatness_db=0.1968, spare_codes=2, gain_code=2, phase_code=13, untrimmed_gain_ohm=1085.8, untrimmed_phase_lag_deg=3.3864
   trim ff_hot_lowv_rclow temp=25 vdd=1.98: gain_ohm=1251.8, phase_lag_deg=5.7444, flatness_db=0.1969, spare_codes=2, gain_code=2, phase_code=13, untrimmed_gain_ohm=1087.2, untrimmed_phase_lag_deg=3.3727
   trim ff_hot_lowv_rclow: gain_ohm=1246.6, phase_lag_deg=5.6768, flatness_db=0.196, spare_codes=3, gain_code=10, phase_code=12, untrimmed_gain_ohm=1134.8, untrimmed_phase_lag_deg=3.5848
   thd ff_hot_lowv_rclow vdd=1.62: out_peak_v=0.4998, h2_dbc=-66.55, h3_dbc=-74.4, h4_dbc=-83.49, h5_dbc=-86.4, h6_dbc=-96.67, thd_dbc=-65.77
   stability ff_hot_lowv_rclow: tia_pm_deg=60.46..62.9, tia_g0_crossover_mhz=29.92, tia_g34_crossover_mhz=29.73, tia_g63_crossover_mhz=29.57, phase_pm_deg=81.88..93.16, ph_p0_crossover_mhz=45.16, ph_p7_crossover_mhz=39.51, ph_p15_crossover_mhz=39.12, driver_pm_deg=67.34, drv_crossover_mhz=31.35
   startup ff_hot_lowv_rclow: ib_tia_ua=14.25, ib_ph_ua=14.24, ib_drv_ua=14.24, bias_us=8.84
   row gain, met on the schematic: 1251.765 ohm (at least 1243.75, at most 1256.25) at ff_hot_lowv_rclow temp=25 vdd=1.98; 2 values from 1249.5 to 1251.8
   row phase, met on the schematic: 5.6768 deg (at least 5.41, at most 6.01) at ff_hot_lowv_rclow
   row flatness, met on the schematic: 0.196 dB (at most 0.5) at ff_hot_lowv_rclow
   row thd, met on the schematic: -65.77 dBc (at most -54) at ff_hot_lowv_rclow vdd=1.62
   row tia_stability, met on the schematic: 60.46 deg (at least 45) at ff_hot_lowv_rclow; 3 values from 60.46 to 62.9
   row phase_stability, met on the schematic: 81.88 deg (at least 45) at ff_hot_lowv_rclow; 3 values from 81.88 to 93.16
   row driver_stability, met on the schematic: 67.34 deg (at least 45) at ff_hot_lowv_rclow
   row startup, met on the schematic: 8.84 us (at most 50) at ff_hot_lowv_rclow
   row trim_spare_25c, met on the schematic: 2 codes (at least 1) at ff_hot_lowv_rclow temp=25 vdd=1.62; 2 values from 2 to 2
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ff_hot_lowv_rclow/spec

ss_hot_highv_rchigh
-------------------

::

   trim ss_hot_highv_rchigh temp=25 vdd=1.62: gain_ohm=1249.7, phase_lag_deg=5.9165, flatness_db=0.1479, spare_codes=2, gain_code=49, phase_code=2, untrimmed_gain_ohm=1374.8, untrimmed_phase_lag_deg=8.1859
   trim ss_hot_highv_rchigh temp=25 vdd=1.98: gain_ohm=1252.2, phase_lag_deg=5.8853, flatness_db=0.1479, spare_codes=2, gain_code=49, phase_code=2, untrimmed_gain_ohm=1378.7, untrimmed_phase_lag_deg=8.156
   trim ss_hot_highv_rchigh: gain_ohm=1251.7, phase_lag_deg=5.668, flatness_db=0.1357, spare_codes=1, gain_code=59, phase_code=1, untrimmed_gain_ohm=1438.4, untrimmed_phase_lag_deg=8.6613
   thd ss_hot_highv_rchigh vdd=1.62: out_peak_v=0.4998, h2_dbc=-63.9, h3_dbc=-75.1, h4_dbc=-84.53, h5_dbc=-88.67, h6_dbc=-97.71, thd_dbc=-63.53
   stability ss_hot_highv_rchigh: tia_pm_deg=68.84..70.14, tia_g0_crossover_mhz=25.29, tia_g34_crossover_mhz=25.06, tia_g63_crossover_mhz=24.85, phase_pm_deg=92.53..102.6, ph_p0_crossover_mhz=36.96, ph_p7_crossover_mhz=31.96, ph_p15_crossover_mhz=30.89, driver_pm_deg=80.11, drv_crossover_mhz=21.27
   startup ss_hot_highv_rchigh: ib_tia_ua=10.22, ib_ph_ua=10.22, ib_drv_ua=10.22, bias_us=8.56
   row gain, met on the schematic: 1252.179 ohm (at least 1243.75, at most 1256.25) at ss_hot_highv_rchigh temp=25 vdd=1.98; 2 values from 1249.7 to 1252.2
   row phase, met on the schematic: 5.668 deg (at least 5.41, at most 6.01) at ss_hot_highv_rchigh
   row flatness, met on the schematic: 0.1357 dB (at most 0.5) at ss_hot_highv_rchigh
   row thd, met on the schematic: -63.53 dBc (at most -54) at ss_hot_highv_rchigh vdd=1.62
   row tia_stability, met on the schematic: 68.84 deg (at least 45) at ss_hot_highv_rchigh; 3 values from 68.84 to 70.14
   row phase_stability, met on the schematic: 92.53 deg (at least 45) at ss_hot_highv_rchigh; 3 values from 92.53 to 102.6
   row driver_stability, met on the schematic: 80.11 deg (at least 45) at ss_hot_highv_rchigh
   row startup, met on the schematic: 8.56 us (at most 50) at ss_hot_highv_rchigh
   row trim_spare_25c, met on the schematic: 2 codes (at least 1) at ss_hot_highv_rchigh temp=25 vdd=1.62; 2 values from 2 to 2
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ss_hot_highv_rchigh/spec

Missed or failed at: ss_cold_rclow.
