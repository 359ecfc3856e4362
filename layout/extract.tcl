# Flat extraction of a drawn block for the channel's simulations

# Read the cell named by the CELL environment variable and flatten it, so that
# the fingers and units of one device merge into one instance.
set cell $env(CELL)
gds read build/layout/$cell.gds
load $cell
select top cell
flatten flat_$cell
load flat_$cell
select top cell

# Extract capacitance only, merging parallel devices
puts "extracting $cell"
file mkdir build/extracted/merged
cd build/extracted/merged
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.raw.spice
quit -noprompt
