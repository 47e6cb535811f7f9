* Nominal trim codes: 1250 ohm and 5.71 degrees at the typical corner
.param gcode=28 pcode=6
