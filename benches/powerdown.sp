powerdown: EN dropped ten cycles into the first conversion with CLK stopped at the same time

* the first conversion starts at 10.25 us; the clock stops low after its 20th pulse, as EN falls
.param clock_cycles=20 en_fall=20u vin=0.55
.include whole_circuit.inc
.tran 1u 45u 0 20n
.save v(xadc.pd)

.control
run
meas tran idd_mean avg i(vdda) from=25u to=45u
meas tran pd_level find v(xadc.pd) at=44u
let idd_na = -idd_mean * 1e9
print idd_na
print pd_level
.endc

.end
