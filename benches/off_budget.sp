wardref off budget: each device's drain current with EN low, from the operating point

.include ../spice/wardref.spice

* EN and MODE driven directly: the inverters' own leakage is not the IP's
.option gmin=1e-16
vsup vdd 0 {vdd}
xdut vdd 0 0 mode vref1 vref2 wardref
vmode mode 0 0

.control
op
let total = -1e12*i(vsup)
echo "total_sleep_pa = $&total"
show m : id > off_budget.txt
let supply = v(vdd)
alter vmode dc=$&supply
op
let total = -1e12*i(vsup)
echo "total_active_pa = $&total"
show m : id > off_budget_mode.txt
.endc
.end
