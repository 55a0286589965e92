powerdown: EN dropped during a conversion with CLK stopped at the same time

* the clock stops low after its 30th pulse, as EN falls
.param clock_cycles=30 en_fall=30u
.include whole_circuit.inc
.tran 1u 60u 0 20n
.save v(xadc.pd)

.control
run
meas tran idd_mean avg i(vdda) from=40u to=60u
meas tran pd_level find v(xadc.pd) at=59u
let idd_na = -idd_mean * 1e9
print idd_na
print pd_level
.endc

.end
