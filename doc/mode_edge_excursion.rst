Excursion of the outputs after a MODE edge
==========================================

The function bench prints the largest departure of each output from the level that it held before each MODE
edge (excursion_up_* after sleep to active, excursion_down_* after active to sleep). On the schematic at tt
VREF1 falls by 42.8 mV within 10 ns of the sleep-to-active edge and rises by 53.3 mV, to 0.180 V, within 2 us of
the active-to-sleep edge, while VREF2 moves by about 3 mV (``signoff sim signoff/wardref.toml function --corner tt
--schematic -D wires=wired``). Both outputs are back within 1 % long before the mode_settle row's 250 us.

Cause. It is neither the switches' channel charge nor the order of ACT and ACTB, which differ by one inverter
delay. It is the charge held on the switched drain nodes. In sleep the follower extensions' drain FX sits at
VREF, and the sink and diode extensions' drains SX and DX are pulled to VSS by their own devices. When ACT
rises, SS and SD connect SX and DX at 0 V to VREF and DN, and the charge is shared at once (VREF1 at 0.0975 V
10 ns after the edge). When ACTB rises, SF opens with FX at VDD, and the follower extensions, still biased by DN,
empty FX into VREF until FX falls to VREF (about 5 us), while only the unit sink, 15 nA, takes the current away.
A probe of FX, SX, DX and DN on the schematic at tt shows both sequences. VREF1 carries only the comparator's
gate and its wiring, so it moves about as much more than VREF2 as its capacitance is smaller than Cf.

On the extracted layout the switched nodes carry more wiring. The first drawing ran the FX tracks beside VREF1 in
the channel and gave a 283 mV excursion up at tt (``signoff sim signoff/wardref.toml function --corner tt`` on
that drawing). VREF1 now runs between the supply tracks, the nets that switch
with MODE run at the far side of the channel, and each track spans only its own stubs, which gives 75 mV up and
53 mV down at tt on the extracted layout, and 77 mV up at worst, at ff_hot (runs/corners.md, the function bench's
figures).

Fix. None in the circuit. The excursion is held to the settling time by the mode_settle row, so the wake-up
comparator must ignore VREF1 for that time after a range change. A capacitor on VREF1 would scale the excursion
down by its share of the node's capacitance (about a quarter with 0.6 pF of MIM), at the cost of start-up and
settling time.
