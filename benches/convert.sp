convert: first conversion after EN at {vin}

.param en_fall=1
.include whole_circuit.inc
.include clock.inc
.tran 1u 272u 0 20n
.save v(xadc.strobe) v(xadc.xcmp.top_p) v(xadc.xcmp.top_n) v(xadc.xcmp.latch_p) v(xadc.xcmp.latch_n) v(xadc.db)
.save v(xadc.d) v(xadc.int_reset) v(ready) i(vdda)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)

.control
* a progress line every 20 us, which make convert prints from the log
let mark = 20e-6
while mark < 272e-6
  stop when time = $&mark
  let mark = mark + 20e-6
end
run
let mark = 20e-6
while mark < 272e-6
  * a run that an error ended short of the mark would start again on resume
  let simulated = time[length(time) - 1]
  if simulated < mark - 1e-9
    break
  end
  let simulated_us = simulated * 1e6
  echo "simulated $&simulated_us us of 272 us"
  resume
  let mark = mark + 20e-6
end

* every accepted point, for the comparator decisions and the supply current
write decisions.raw v(xadc.strobe) v(xadc.xcmp.top_p) v(xadc.xcmp.top_n) v(xadc.xcmp.latch_p) v(xadc.xcmp.latch_n) v(xadc.d) v(xadc.db) v(xadc.int_reset) v(ready) i(vdda)

* one sample a cycle for the decimator check
set wr_singlescale
set wr_vecnames
linearize v(xadc.d) v(xadc.int_reset) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
wrdata record.txt v(xadc.d) v(xadc.int_reset) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
.endc

.end
