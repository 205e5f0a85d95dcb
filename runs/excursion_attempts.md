Figures of `signoff sim signoff/wardref.toml function --corner tt --at vdd=1.8` on drawing variants, 2026-12-23.
Extracted layout, except the first line. Each variant was built from layout/ with the change named, and only the
last was kept. The figures are the function bench's excursion_up_vref1_mv and excursion_down_vref1_mv, and the
difference from the schematic's is the one that doc/mode_edge_excursion.rst holds to 5 mV.

| Variant | VREF1 up (mV) | VREF1 down (mV) | Up, from schematic | Down, from schematic |
|---|---|---|---|---|
| Schematic with the estimated wire loads | 42.833 | 53.151 | | |
| Second drawing as first committed | 38.124 | 58.215 | 4.709 | 5.064 |
| FX and VDD tracks of the F rows 0.2 um wide, FX column 0.2 um further out | 37.697 | 57.980 | 5.136 | 4.829 |
| The same, FX1's channel track at the bottom of the channel between a VSS pair | 39.321 | 58.269 | 3.512 | 5.118 |
| The same, FX1's channel track the lowest of the channel | 39.359 | 58.153 | 3.474 | 5.002 |
| The same, VDD and the outer VSS track of the F rows swapped | 39.467 | 58.300 | 3.366 | 5.149 |
| FX and VDD tracks of the F rows 0.2 um wide, FX1's channel track the lowest | 39.492 | 58.183 | 3.341 | 5.032 |
| The same, FX2's and VDD's channel tracks swapped | 39.104 | 58.255 | 3.729 | 5.104 |
| FX and VDD tracks of the F rows 0.2 um wide only | 38.335 | 58.086 | 4.498 | 4.935 |
| The same, and the F rows' VSS tracks 0.2 um wide | 38.106 | 57.993 | 4.727 | 4.842 |
| The same as the line before last, FX1's channel track the highest | 38.367 | 57.948 | 4.466 | 4.797 |
| The FX tracks of the F rows 0.16 um wide only | 38.782 | 58.107 | 4.051 | 4.956 |
| FX and VDD tracks 0.2 um wide, FX1's channel track between FX2 and ACTB | 38.762 | 57.968 | 4.071 | 4.817 |
| The same, and the F rows' VSS tracks 0.2 um wide | 38.602 | 57.850 | 4.231 | 4.699 |
| The same with only the FX tracks 0.2 um wide | 38.831 | 58.010 | 4.002 | 4.859 |
| FX and VDD 0.2 um, FX1 between FX2 and ACTB, with the PMOS mirror's bottom dummy row | 38.616 | 58.252 | 4.217 | 5.101 |
| The same, the pairs' VDD column in line with their VREF column | 37.844 | 58.109 | 4.989 | 4.958 |
| With the VDD column in line, FX1's channel track the highest | 37.265 | 58.122 | 5.568 | 4.971 |
| With the VDD column in line, the F rows' VSS tracks 0.2 um wide | 37.684 | 58.007 | 5.149 | 4.856 |
| With the VDD column in line, FX1's channel track between VDD and FX2 | 37.420 | 58.238 | 5.413 | 5.087 |
| With the VDD column in line, FX1's channel track the lowest | 38.640 | 58.388 | 4.193 | 5.237 |
| Drawn: VDD column in line with VREF, FX track 0.16 um and VDD 0.2 um, FX1 between FX2 and ACTB | 38.014 | 58.089 | 4.819 | 4.938 |
