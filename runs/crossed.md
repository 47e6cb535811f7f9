Crossed corners
===============

Made by ``make crossed`` (benches/crossed.py) at 8a63ef7, with every block
extracted as signoff/resmira.toml lists them.
Benches: startup, stability, thd, trim; no mismatch samples. Each line is the sign-off
command's own output.

ss_cold_rclow
-------------

::

   trim ss_cold_rclow temp=25 vdd=1.62: gain_ohm=1251.6, phase_lag_deg=5.7608, flatness_db=0.1659, spare_codes=0, gain_code=0, phase_code=13, untrimmed_gain_ohm=1075.1, untrimmed_phase_lag_deg=3.2409
   trim ss_cold_rclow temp=25 vdd=1.98: gain_ohm=1253.1, phase_lag_deg=5.7422, flatness_db=0.1658, spare_codes=0, gain_code=0, phase_code=13, untrimmed_gain_ohm=1074.8, untrimmed_phase_lag_deg=3.2204
   trim ss_cold_rclow: gain_ohm=1217.8, phase_lag_deg=5.4885, flatness_db=0.1574, spare_codes=-1, gain_code=0, phase_code=13, untrimmed_gain_ohm=1047, untrimmed_phase_lag_deg=3.0374
   thd ss_cold_rclow vdd=1.62: out_peak_v=0.5, h2_dbc=-80.55, h3_dbc=-103.4, h4_dbc=-110.6, h5_dbc=-105.1, h6_dbc=-112, thd_dbc=-80.51
   stability ss_cold_rclow: tia_pm_deg=56.17..60.16, tia_g0_crossover_mhz=18.43, tia_g34_crossover_mhz=18.45, tia_g63_crossover_mhz=18.47, phase_pm_deg=75.46..79.46, ph_p0_crossover_mhz=15.06, ph_p7_crossover_mhz=16.82, ph_p15_crossover_mhz=17.97, driver_pm_deg=53.19, drv_crossover_mhz=17.83
   startup ss_cold_rclow: ib_tia_ua=10.47, ib_ph_ua=10.47, ib_drv_ua=10.47, bias_us=10.98
   row gain, met: 1253.118 ohm (at least 1243.75, at most 1256.25) at ss_cold_rclow temp=25 vdd=1.98; 2 values from 1251.6 to 1253.1
   row phase, met: 5.4885 deg (at least 5.41, at most 6.01) at ss_cold_rclow
   row flatness, met: 0.1574 dB (at most 0.5) at ss_cold_rclow
   row thd, met: -80.51 dBc (at most -54) at ss_cold_rclow vdd=1.62
   row tia_stability, met: 56.17 deg (at least 45) at ss_cold_rclow; 3 values from 56.17 to 60.16
   row phase_stability, met: 75.46 deg (at least 45) at ss_cold_rclow; 3 values from 75.46 to 79.46
   row driver_stability, met: 53.19 deg (at least 45) at ss_cold_rclow
   row startup, met: 10.98 us (at most 50) at ss_cold_rclow
   row trim_spare_25c, missed: 0 codes (at least 1) at ss_cold_rclow temp=25 vdd=1.62; 2 values from 0 to 0, 2 outside
   Not a sign-off. Configured netlists; runs in build/crossed/ss_cold_rclow/spec

ff_hot_lowv_rchigh
------------------

::

   trim ff_hot_lowv_rchigh temp=25 vdd=1.62: gain_ohm=1248.9, phase_lag_deg=5.9402, flatness_db=0.1232, spare_codes=2, gain_code=54, phase_code=2, untrimmed_gain_ohm=1406.6, untrimmed_phase_lag_deg=8.5389
   trim ff_hot_lowv_rchigh temp=25 vdd=1.98: gain_ohm=1250.4, phase_lag_deg=5.9169, flatness_db=0.1238, spare_codes=2, gain_code=54, phase_code=2, untrimmed_gain_ohm=1408.8, untrimmed_phase_lag_deg=8.5163
   trim ff_hot_lowv_rchigh: gain_ohm=1254.7, phase_lag_deg=5.635, flatness_db=0.1172, spare_codes=0, gain_code=63, phase_code=1, untrimmed_gain_ohm=1467.5, untrimmed_phase_lag_deg=9.0389
   thd ff_hot_lowv_rchigh vdd=1.62: out_peak_v=0.4999, h2_dbc=-73.14, h3_dbc=-77.24, h4_dbc=-87.27, h5_dbc=-91.1, h6_dbc=-105, thd_dbc=-71.54
   stability ff_hot_lowv_rchigh: tia_pm_deg=65.41..68.85, tia_g0_crossover_mhz=12.22, tia_g34_crossover_mhz=12.23, tia_g63_crossover_mhz=12.24, phase_pm_deg=77.97..79.66, ph_p0_crossover_mhz=10.3, ph_p7_crossover_mhz=11.1, ph_p15_crossover_mhz=11.61, driver_pm_deg=53.7, drv_crossover_mhz=10.86
   startup ff_hot_lowv_rchigh: ib_tia_ua=9.981, ib_ph_ua=9.98, ib_drv_ua=9.98, bias_us=9.58
   row gain, met: 1248.911 ohm (at least 1243.75, at most 1256.25) at ff_hot_lowv_rchigh temp=25 vdd=1.62; 2 values from 1248.9 to 1250.4
   row phase, met: 5.635 deg (at least 5.41, at most 6.01) at ff_hot_lowv_rchigh
   row flatness, met: 0.1172 dB (at most 0.5) at ff_hot_lowv_rchigh
   row thd, met: -71.54 dBc (at most -54) at ff_hot_lowv_rchigh vdd=1.62
   row tia_stability, met: 65.41 deg (at least 45) at ff_hot_lowv_rchigh; 3 values from 65.41 to 68.85
   row phase_stability, met: 77.97 deg (at least 45) at ff_hot_lowv_rchigh; 3 values from 77.97 to 79.66
   row driver_stability, met: 53.7 deg (at least 45) at ff_hot_lowv_rchigh
   row startup, met: 9.58 us (at most 50) at ff_hot_lowv_rchigh
   row trim_spare_25c, met: 2 codes (at least 1) at ff_hot_lowv_rchigh temp=25 vdd=1.62; 2 values from 2 to 2
   Not a sign-off. Configured netlists; runs in build/crossed/ff_hot_lowv_rchigh/spec

ff_hot_lowv_rclow
-----------------

::

   trim ff_hot_lowv_rclow temp=25 vdd=1.62: gain_ohm=1248.6, phase_lag_deg=5.5491, flatness_db=0.1543, spare_codes=3, gain_code=3, phase_code=12, untrimmed_gain_ohm=1090.2, untrimmed_phase_lag_deg=3.3554
   trim ff_hot_lowv_rclow temp=25 vdd=1.98: gain_ohm=1249, phase_lag_deg=5.874, flatness_db=0.1707, spare_codes=2, gain_code=3, phase_code=13, untrimmed_gain_ohm=1090.8, untrimmed_phase_lag_deg=3.3404
   trim ff_hot_lowv_rclow: gain_ohm=1252.9, phase_lag_deg=5.5674, flatness_db=0.1515, spare_codes=4, gain_code=10, phase_code=11, untrimmed_gain_ohm=1139.3, untrimmed_phase_lag_deg=3.6822
   thd ff_hot_lowv_rclow vdd=1.62: out_peak_v=0.4998, h2_dbc=-74.96, h3_dbc=-76.76, h4_dbc=-88.94, h5_dbc=-89.63, h6_dbc=-103.9, thd_dbc=-72.57
   stability ff_hot_lowv_rclow: tia_pm_deg=59.38..62.95, tia_g0_crossover_mhz=19.79, tia_g34_crossover_mhz=19.78, tia_g63_crossover_mhz=19.78, phase_pm_deg=74.85..79.11, ph_p0_crossover_mhz=14.98, ph_p7_crossover_mhz=16.06, ph_p15_crossover_mhz=16.93, driver_pm_deg=51.17, drv_crossover_mhz=17.42
   startup ff_hot_lowv_rclow: ib_tia_ua=14.48, ib_ph_ua=14.48, ib_drv_ua=14.48, bias_us=9.44
   row gain, met: 1248.584 ohm (at least 1243.75, at most 1256.25) at ff_hot_lowv_rclow temp=25 vdd=1.62; 2 values from 1248.6 to 1249
   row phase, met: 5.5674 deg (at least 5.41, at most 6.01) at ff_hot_lowv_rclow
   row flatness, met: 0.1515 dB (at most 0.5) at ff_hot_lowv_rclow
   row thd, met: -72.57 dBc (at most -54) at ff_hot_lowv_rclow vdd=1.62
   row tia_stability, met: 59.38 deg (at least 45) at ff_hot_lowv_rclow; 3 values from 59.38 to 62.95
   row phase_stability, met: 74.85 deg (at least 45) at ff_hot_lowv_rclow; 3 values from 74.85 to 79.11
   row driver_stability, met: 51.17 deg (at least 45) at ff_hot_lowv_rclow
   row startup, met: 9.44 us (at most 50) at ff_hot_lowv_rclow
   row trim_spare_25c, met: 2 codes (at least 1) at ff_hot_lowv_rclow temp=25 vdd=1.98; 2 values from 2 to 3
   Not a sign-off. Configured netlists; runs in build/crossed/ff_hot_lowv_rclow/spec

ss_hot_highv_rchigh
-------------------

::

   trim ss_hot_highv_rchigh temp=25 vdd=1.62: gain_ohm=1249.4, phase_lag_deg=5.8281, flatness_db=0.1212, spare_codes=2, gain_code=51, phase_code=2, untrimmed_gain_ohm=1388, untrimmed_phase_lag_deg=8.3647
   trim ss_hot_highv_rchigh temp=25 vdd=1.98: gain_ohm=1249.6, phase_lag_deg=5.7994, flatness_db=0.1219, spare_codes=2, gain_code=51, phase_code=2, untrimmed_gain_ohm=1389.3, untrimmed_phase_lag_deg=8.3374
   trim ss_hot_highv_rchigh: gain_ohm=1249.4, phase_lag_deg=5.5192, flatness_db=0.1191, spare_codes=1, gain_code=61, phase_code=1, untrimmed_gain_ohm=1449.7, untrimmed_phase_lag_deg=8.8574
   thd ss_hot_highv_rchigh vdd=1.62: out_peak_v=0.4999, h2_dbc=-75.93, h3_dbc=-81.68, h4_dbc=-91.33, h5_dbc=-95.28, h6_dbc=-108.1, thd_dbc=-74.77
   stability ss_hot_highv_rchigh: tia_pm_deg=66.33..69.68, tia_g0_crossover_mhz=12.74, tia_g34_crossover_mhz=12.75, tia_g63_crossover_mhz=12.75, phase_pm_deg=79.6..81.61, ph_p0_crossover_mhz=10.52, ph_p7_crossover_mhz=11.34, ph_p15_crossover_mhz=11.86, driver_pm_deg=55.21, drv_crossover_mhz=11.13
   startup ss_hot_highv_rchigh: ib_tia_ua=10.2, ib_ph_ua=10.2, ib_drv_ua=10.2, bias_us=8.82
   row gain, met: 1249.416 ohm (at least 1243.75, at most 1256.25) at ss_hot_highv_rchigh temp=25 vdd=1.62; 2 values from 1249.4 to 1249.6
   row phase, met: 5.5192 deg (at least 5.41, at most 6.01) at ss_hot_highv_rchigh
   row flatness, met: 0.1191 dB (at most 0.5) at ss_hot_highv_rchigh
   row thd, met: -74.77 dBc (at most -54) at ss_hot_highv_rchigh vdd=1.62
   row tia_stability, met: 66.33 deg (at least 45) at ss_hot_highv_rchigh; 3 values from 66.33 to 69.68
   row phase_stability, met: 79.6 deg (at least 45) at ss_hot_highv_rchigh; 3 values from 79.6 to 81.61
   row driver_stability, met: 55.21 deg (at least 45) at ss_hot_highv_rchigh
   row startup, met: 8.82 us (at most 50) at ss_hot_highv_rchigh
   row trim_spare_25c, met: 2 codes (at least 1) at ss_hot_highv_rchigh temp=25 vdd=1.62; 2 values from 2 to 2
   Not a sign-off. Configured netlists; runs in build/crossed/ss_hot_highv_rchigh/spec

Missed or failed at: ss_cold_rclow.
