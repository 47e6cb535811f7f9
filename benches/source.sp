* source: the TIA's loop against its source, input open and coils of 0 to 330 pF
.include tia_alone.spice

.control
set sources = ( open 0 22 100 330 )
.endc
.include tia_probe.spice
.end
