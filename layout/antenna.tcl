# run by make antenna from the project's root on build/layout/wardref.gds

drc off
gds read build/layout/wardref.gds
load wardref
select top cell
expand
file mkdir build/antenna
cd build/antenna
extract do local
foreach part {capacitance coupling resistance adjust} {
    extract no $part
}
extract all
antennacheck
puts "antenna check of wardref finished"
quit -noprompt
