Crossed corners
===============

Made by ``make crossed`` (benches/crossed.py) at e5ad854, with the TIA
extracted as signoff/resmira.toml lists it and the other blocks as schematics.
Benches: startup, stability, thd, trim; no mismatch samples. Each line is the sign-off
command's own output.

ss_cold_rclow
-------------

::

   trim ss_cold_rclow temp=25 vdd=1.62: gain_ohm=1251.5, phase_lag_deg=5.7979, flatness_db=0.1727, spare_codes=0, gain_code=0, phase_code=14, untrimmed_gain_ohm=1075.2, untrimmed_phase_lag_deg=3.1505
   trim ss_cold_rclow temp=25 vdd=1.98: gain_ohm=1252.9, phase_lag_deg=5.7806, flatness_db=0.1726, spare_codes=0, gain_code=0, phase_code=14, untrimmed_gain_ohm=1074.9, untrimmed_phase_lag_deg=3.1312
   trim ss_cold_rclow: gain_ohm=1217.6, phase_lag_deg=5.5199, flatness_db=0.1638, spare_codes=-1, gain_code=0, phase_code=14, untrimmed_gain_ohm=1047.1, untrimmed_phase_lag_deg=2.9446
   thd ss_cold_rclow vdd=1.62: out_peak_v=0.5, h2_dbc=-80.58, h3_dbc=-102.7, h4_dbc=-111.7, h5_dbc=-104.4, h6_dbc=-112.3, thd_dbc=-80.53
   stability ss_cold_rclow: tia_pm_deg=56.4..60.38, tia_g0_crossover_mhz=18.44, tia_g34_crossover_mhz=18.45, tia_g63_crossover_mhz=18.48, phase_pm_deg=75.82..78.92, ph_p0_crossover_mhz=18.52, ph_p7_crossover_mhz=18.73, ph_p15_crossover_mhz=18.98, driver_pm_deg=54.42, drv_crossover_mhz=18.68
   startup ss_cold_rclow: ib_tia_ua=10.48, ib_ph_ua=10.48, ib_drv_ua=10.48, bias_us=10.82
   row gain, met on the schematic: 1252.944 ohm (at least 1243.75, at most 1256.25) at ss_cold_rclow temp=25 vdd=1.98; 2 values from 1251.5 to 1252.9
   row phase, met on the schematic: 5.5199 deg (at least 5.41, at most 6.01) at ss_cold_rclow
   row flatness, met on the schematic: 0.1638 dB (at most 0.5) at ss_cold_rclow
   row thd, met on the schematic: -80.53 dBc (at most -54) at ss_cold_rclow vdd=1.62
   row tia_stability, met on the schematic: 56.4 deg (at least 45) at ss_cold_rclow; 3 values from 56.4 to 60.38
   row phase_stability, met on the schematic: 75.82 deg (at least 45) at ss_cold_rclow; 3 values from 75.82 to 78.92
   row driver_stability, met on the schematic: 54.42 deg (at least 45) at ss_cold_rclow
   row startup, met on the schematic: 10.82 us (at most 50) at ss_cold_rclow
   row trim_spare_25c, missed on the schematic: 0 codes (at least 1) at ss_cold_rclow temp=25 vdd=1.62; 2 values from 0 to 0, 2 outside
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ss_cold_rclow/spec

ff_hot_lowv_rchigh
------------------

::

   trim ff_hot_lowv_rchigh temp=25 vdd=1.62: gain_ohm=1249.4, phase_lag_deg=5.5987, flatness_db=0.1185, spare_codes=1, gain_code=54, phase_code=1, untrimmed_gain_ohm=1406.2, untrimmed_phase_lag_deg=8.6091
   trim ff_hot_lowv_rchigh temp=25 vdd=1.98: gain_ohm=1250.9, phase_lag_deg=5.5766, flatness_db=0.1192, spare_codes=1, gain_code=54, phase_code=1, untrimmed_gain_ohm=1408.3, untrimmed_phase_lag_deg=8.5877
   trim ff_hot_lowv_rchigh: gain_ohm=1254.2, phase_lag_deg=5.8945, flatness_db=0.1202, spare_codes=0, gain_code=63, phase_code=1, untrimmed_gain_ohm=1467, untrimmed_phase_lag_deg=9.1163
   thd ff_hot_lowv_rchigh vdd=1.62: out_peak_v=0.4999, h2_dbc=-73.13, h3_dbc=-77.25, h4_dbc=-87.28, h5_dbc=-91.11, h6_dbc=-104.9, thd_dbc=-71.54
   stability ff_hot_lowv_rchigh: tia_pm_deg=65.58..69.02, tia_g0_crossover_mhz=12.22, tia_g34_crossover_mhz=12.23, tia_g63_crossover_mhz=12.24, phase_pm_deg=77.53..78.86, ph_p0_crossover_mhz=12.47, ph_p7_crossover_mhz=12.32, ph_p15_crossover_mhz=12.32, driver_pm_deg=54.85, drv_crossover_mhz=11.31
   startup ff_hot_lowv_rchigh: ib_tia_ua=9.985, ib_ph_ua=9.984, ib_drv_ua=9.984, bias_us=9.34
   row gain, met on the schematic: 1250.908 ohm (at least 1243.75, at most 1256.25) at ff_hot_lowv_rchigh temp=25 vdd=1.98; 2 values from 1249.4 to 1250.9
   row phase, met on the schematic: 5.8945 deg (at least 5.41, at most 6.01) at ff_hot_lowv_rchigh
   row flatness, met on the schematic: 0.1202 dB (at most 0.5) at ff_hot_lowv_rchigh
   row thd, met on the schematic: -71.54 dBc (at most -54) at ff_hot_lowv_rchigh vdd=1.62
   row tia_stability, met on the schematic: 65.58 deg (at least 45) at ff_hot_lowv_rchigh; 3 values from 65.58 to 69.02
   row phase_stability, met on the schematic: 77.53 deg (at least 45) at ff_hot_lowv_rchigh; 3 values from 77.53 to 78.86
   row driver_stability, met on the schematic: 54.85 deg (at least 45) at ff_hot_lowv_rchigh
   row startup, met on the schematic: 9.34 us (at most 50) at ff_hot_lowv_rchigh
   row trim_spare_25c, met on the schematic: 1 codes (at least 1) at ff_hot_lowv_rchigh temp=25 vdd=1.62; 2 values from 1 to 1
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ff_hot_lowv_rchigh/spec

ff_hot_lowv_rclow
-----------------

::

   trim ff_hot_lowv_rclow temp=25 vdd=1.62: gain_ohm=1248.3, phase_lag_deg=5.6233, flatness_db=0.1625, spare_codes=2, gain_code=3, phase_code=13, untrimmed_gain_ohm=1090.3, untrimmed_phase_lag_deg=3.2698
   trim ff_hot_lowv_rclow temp=25 vdd=1.98: gain_ohm=1249.5, phase_lag_deg=5.6097, flatness_db=0.1626, spare_codes=2, gain_code=3, phase_code=13, untrimmed_gain_ohm=1090.9, untrimmed_phase_lag_deg=3.2558
   trim ff_hot_lowv_rclow: gain_ohm=1252.6, phase_lag_deg=5.6797, flatness_db=0.1615, spare_codes=3, gain_code=10, phase_code=12, untrimmed_gain_ohm=1139.4, untrimmed_phase_lag_deg=3.5987
   thd ff_hot_lowv_rclow vdd=1.62: out_peak_v=0.4998, h2_dbc=-74.95, h3_dbc=-76.8, h4_dbc=-88.99, h5_dbc=-89.54, h6_dbc=-103.8, thd_dbc=-72.57
   stability ff_hot_lowv_rclow: tia_pm_deg=59.61..63.17, tia_g0_crossover_mhz=19.8, tia_g34_crossover_mhz=19.79, tia_g63_crossover_mhz=19.79, phase_pm_deg=74.65..78.52, ph_p0_crossover_mhz=18.38, ph_p7_crossover_mhz=17.83, ph_p15_crossover_mhz=17.85, driver_pm_deg=52.55, drv_crossover_mhz=18.17
   startup ff_hot_lowv_rclow: ib_tia_ua=14.49, ib_ph_ua=14.49, ib_drv_ua=14.49, bias_us=9.2
   row gain, met on the schematic: 1248.341 ohm (at least 1243.75, at most 1256.25) at ff_hot_lowv_rclow temp=25 vdd=1.62; 2 values from 1248.3 to 1249.5
   row phase, met on the schematic: 5.6797 deg (at least 5.41, at most 6.01) at ff_hot_lowv_rclow
   row flatness, met on the schematic: 0.1615 dB (at most 0.5) at ff_hot_lowv_rclow
   row thd, met on the schematic: -72.57 dBc (at most -54) at ff_hot_lowv_rclow vdd=1.62
   row tia_stability, met on the schematic: 59.61 deg (at least 45) at ff_hot_lowv_rclow; 3 values from 59.61 to 63.17
   row phase_stability, met on the schematic: 74.65 deg (at least 45) at ff_hot_lowv_rclow; 3 values from 74.65 to 78.52
   row driver_stability, met on the schematic: 52.55 deg (at least 45) at ff_hot_lowv_rclow
   row startup, met on the schematic: 9.2 us (at most 50) at ff_hot_lowv_rclow
   row trim_spare_25c, met on the schematic: 2 codes (at least 1) at ff_hot_lowv_rclow temp=25 vdd=1.62; 2 values from 2 to 2
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ff_hot_lowv_rclow/spec

ss_hot_highv_rchigh
-------------------

::

   trim ss_hot_highv_rchigh temp=25 vdd=1.62: gain_ohm=1249.9, phase_lag_deg=5.4828, flatness_db=0.1166, spare_codes=1, gain_code=51, phase_code=1, untrimmed_gain_ohm=1387.6, untrimmed_phase_lag_deg=8.4249
   trim ss_hot_highv_rchigh temp=25 vdd=1.98: gain_ohm=1250.1, phase_lag_deg=5.4558, flatness_db=0.1173, spare_codes=1, gain_code=51, phase_code=1, untrimmed_gain_ohm=1388.9, untrimmed_phase_lag_deg=8.3992
   trim ss_hot_highv_rchigh: gain_ohm=1248.9, phase_lag_deg=5.7689, flatness_db=0.1218, spare_codes=1, gain_code=61, phase_code=1, untrimmed_gain_ohm=1449.3, untrimmed_phase_lag_deg=8.9278
   thd ss_hot_highv_rchigh vdd=1.62: out_peak_v=0.4999, h2_dbc=-75.92, h3_dbc=-81.68, h4_dbc=-91.35, h5_dbc=-95.23, h6_dbc=-108.1, thd_dbc=-74.76
   stability ss_hot_highv_rchigh: tia_pm_deg=66.5..69.86, tia_g0_crossover_mhz=12.74, tia_g34_crossover_mhz=12.75, tia_g63_crossover_mhz=12.75, phase_pm_deg=79.53..80.79, ph_p0_crossover_mhz=12.78, ph_p7_crossover_mhz=12.62, ph_p15_crossover_mhz=12.63, driver_pm_deg=56.24, drv_crossover_mhz=11.62
   startup ss_hot_highv_rchigh: ib_tia_ua=10.21, ib_ph_ua=10.2, ib_drv_ua=10.2, bias_us=8.62
   row gain, met on the schematic: 1250.136 ohm (at least 1243.75, at most 1256.25) at ss_hot_highv_rchigh temp=25 vdd=1.98; 2 values from 1249.9 to 1250.1
   row phase, met on the schematic: 5.7689 deg (at least 5.41, at most 6.01) at ss_hot_highv_rchigh
   row flatness, met on the schematic: 0.1218 dB (at most 0.5) at ss_hot_highv_rchigh
   row thd, met on the schematic: -74.76 dBc (at most -54) at ss_hot_highv_rchigh vdd=1.62
   row tia_stability, met on the schematic: 66.5 deg (at least 45) at ss_hot_highv_rchigh; 3 values from 66.5 to 69.86
   row phase_stability, met on the schematic: 79.53 deg (at least 45) at ss_hot_highv_rchigh; 3 values from 79.53 to 80.79
   row driver_stability, met on the schematic: 56.24 deg (at least 45) at ss_hot_highv_rchigh
   row startup, met on the schematic: 8.62 us (at most 50) at ss_hot_highv_rchigh
   row trim_spare_25c, met on the schematic: 1 codes (at least 1) at ss_hot_highv_rchigh temp=25 vdd=1.62; 2 values from 1 to 1
   Not a sign-off. Schematic of bias, vmid, capbank, amp; runs in build/crossed/ss_hot_highv_rchigh/spec

Missed or failed at: ss_cold_rclow.
