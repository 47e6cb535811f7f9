* source_wide: the TIA's loop with coils of 470 pF and 1 nF, recorded by make sources
.include tia_alone.spice

.control
set sources = ( 470 1000 )
.endc
.include tia_probe.spice
.end
