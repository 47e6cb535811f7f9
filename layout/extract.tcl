# A drawn block (CELL in the environment) extracted with C only, one device a finger,
# from its flattened layout
crashbackups stop
drc off
set cell $env(CELL)
cd build/layout/$cell
load $cell
select top cell
expand

# Flat, as sign-off extracts it: each shared diffusion's area then goes to one device
# of the whole cell, not of each PCell.
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ${cell}_fingers.spice
quit -noprompt
