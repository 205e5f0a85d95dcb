* estimated wire loads of the schematic, inserted into wardref by make for schematic runs only
* (LVS refuses ideal capacitors, and the extracted netlist carries the drawn wires)
cwire_pg PG VSS 30f
cwire_pc PC VSS 30f
cwire_ng NG VSS 30f
cwire_act ACT VSS 15f
cwire_actb ACTB VSS 15f
cwire_rs RS VSS 10f
cwire_vref1 VREF1 VSS 20f
cwire_vref2 VREF2 VSS 20f
