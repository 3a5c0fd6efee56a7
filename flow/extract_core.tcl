# Flat extraction of the drawn core

# Capacitance only, as signoff extracts it. The finger netlist spreads each net's junction area
# over the devices that touch it (-d); Magic's default lumps it onto one device, and that run
# serves only as the reference for the wiring capacitance.
crashbackups stop
drc off
gds read core.gds
load core

# Flatten with the top cell's port labels only
flatten -nolabels -dotoplabels core_flat
load core_flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all

ext2spice -o core_magic.spice
ext2spice -d -o core_fingers.spice
quit -noprompt
