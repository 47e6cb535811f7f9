Sources beyond the row
======================

Made by ``make sources`` (benches/sources.py) at e5ad854, with the TIA extracted as
signoff/resmira.toml lists it. source_wide is the Tian probe of the TIA alone with
coils of 470 pF and 1 nF at gain codes 0, 34 and 63, at every corner; source_settle
kicks the TIA with its input open by 1 pC at inn, at tt. Neither gates CI. Each line
is the sign-off command's own output.

tt
--

::

   source_wide tt: pm_470_g0_deg=60.34, crossover_470_g0_mhz=6.931, pm_470_g34_deg=56.65, crossover_470_g34_mhz=7.093, pm_470_g63_deg=53.81, crossover_470_g63_mhz=7.237, pm_1000_g0_deg=50.74, crossover_1000_g0_mhz=4.32, pm_1000_g34_deg=46.65, crossover_1000_g34_mhz=4.515, pm_1000_g63_deg=43.68, crossover_1000_g63_mhz=4.678, pm_deg=43.68
   source_settle tt: step_mv=31.78, settle_ns=141.1, ring_mv=1e-08
   Not a sign-off. Configured netlists; runs in build/sources/tt/spec

ss_cold
-------

::

   source_wide ss_cold: pm_470_g0_deg=64.53, crossover_470_g0_mhz=7.2, pm_470_g34_deg=61.32, crossover_470_g34_mhz=7.301, pm_470_g63_deg=58.78, crossover_470_g63_mhz=7.393, pm_1000_g0_deg=56.29, crossover_1000_g0_mhz=4.418, pm_1000_g34_deg=52.32, crossover_1000_g34_mhz=4.567, pm_1000_g63_deg=49.36, crossover_1000_g63_mhz=4.693, pm_deg=49.36
   Not a sign-off. Configured netlists; runs in build/sources/ss_cold/spec

ff_hot
------

::

   source_wide ff_hot: pm_470_g0_deg=53.67, crossover_470_g0_mhz=6.552, pm_470_g34_deg=49.6, crossover_470_g34_mhz=6.787, pm_470_g63_deg=46.59, crossover_470_g63_mhz=6.985, pm_1000_g0_deg=43.46, crossover_1000_g0_mhz=4.19, pm_1000_g34_deg=39.48, crossover_1000_g34_mhz=4.428, pm_1000_g63_deg=36.66, crossover_1000_g63_mhz=4.621, pm_deg=36.66
   Not a sign-off. Configured netlists; runs in build/sources/ff_hot/spec

Every run gave its figures.
