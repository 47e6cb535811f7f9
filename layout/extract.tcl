# TIA cell extracted with C only, one device a finger, from the flattened layout
crashbackups stop
drc off
cd build/layout
load tia
select top cell
expand

# Flat, as sign-off extracts it: each shared diffusion's area then goes to one device
# of the whole cell, not of each PCell.
flatten tia_flat
load tia_flat
cellname delete tia
cellname rename tia_flat tia
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o tia_fingers.spice
quit -noprompt
