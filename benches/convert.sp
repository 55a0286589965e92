convert: first conversion after EN at {vin}

.param clock_cycles=1000 en_fall=1
.include whole_circuit.inc
.tran 1u 272u 0 20n

.control
run
meas tran idd_mean avg i(vdda) from=10.25u to=266.25u
let idd_ua = -idd_mean * 1e6
print idd_ua

* one sample a cycle for the decimator check
set wr_singlescale
set wr_vecnames
linearize v(xadc.d) v(xadc.int_reset) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
wrdata record.txt v(xadc.d) v(xadc.int_reset) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
.endc

.end
