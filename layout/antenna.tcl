# Run by make antenna from the project's root on build/layout/wardref.gds. The check runs on a flattened copy and
# in its debug mode: without that mode it passed a metal3 wire of ratio 979 that debug mode reports.

drc off
gds read build/layout/wardref.gds
load wardref
select top cell
expand
flatten wardref_flat
load wardref_flat
select top cell
file mkdir build/antenna
cd build/antenna
extract do local
foreach part {capacitance coupling resistance adjust} {
    extract no $part
}
extract all
antennacheck debug
antennacheck
puts "antenna check of wardref finished"
quit -noprompt
