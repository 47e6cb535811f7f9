* tia_loop: the TIA alone, Tian probe between out and fb, bench coil in, phase stage input as load
.include tia_alone.spice

.control
set sources = ( 100 )
.endc
.include tia_probe.spice
.end
