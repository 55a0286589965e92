powerdown: EN dropped ten cycles into the first conversion with CLK stopped at the same time

* the first conversion starts at 10.25 us; the clock stops low after its 20th pulse, as EN falls
.param en_fall=20u vin=0.55
.include whole_circuit.inc

* twenty clock pulses with 2 ns edges drawn every 0.5 ns, then clk stays low
vclk clk_source 0 pwl(0 0
+ 0.25u 0 0.2505u {vddd*0.25} 0.251u {vddd*0.5} 0.2515u {vddd*0.75} 0.252u {vddd}
+ 0.75u {vddd} 0.7505u {vddd*0.75} 0.751u {vddd*0.5} 0.7515u {vddd*0.25} 0.752u 0
+ 1.25u 0 1.2505u {vddd*0.25} 1.251u {vddd*0.5} 1.2515u {vddd*0.75} 1.252u {vddd}
+ 1.75u {vddd} 1.7505u {vddd*0.75} 1.751u {vddd*0.5} 1.7515u {vddd*0.25} 1.752u 0
+ 2.25u 0 2.2505u {vddd*0.25} 2.251u {vddd*0.5} 2.2515u {vddd*0.75} 2.252u {vddd}
+ 2.75u {vddd} 2.7505u {vddd*0.75} 2.751u {vddd*0.5} 2.7515u {vddd*0.25} 2.752u 0
+ 3.25u 0 3.2505u {vddd*0.25} 3.251u {vddd*0.5} 3.2515u {vddd*0.75} 3.252u {vddd}
+ 3.75u {vddd} 3.7505u {vddd*0.75} 3.751u {vddd*0.5} 3.7515u {vddd*0.25} 3.752u 0
+ 4.25u 0 4.2505u {vddd*0.25} 4.251u {vddd*0.5} 4.2515u {vddd*0.75} 4.252u {vddd}
+ 4.75u {vddd} 4.7505u {vddd*0.75} 4.751u {vddd*0.5} 4.7515u {vddd*0.25} 4.752u 0
+ 5.25u 0 5.2505u {vddd*0.25} 5.251u {vddd*0.5} 5.2515u {vddd*0.75} 5.252u {vddd}
+ 5.75u {vddd} 5.7505u {vddd*0.75} 5.751u {vddd*0.5} 5.7515u {vddd*0.25} 5.752u 0
+ 6.25u 0 6.2505u {vddd*0.25} 6.251u {vddd*0.5} 6.2515u {vddd*0.75} 6.252u {vddd}
+ 6.75u {vddd} 6.7505u {vddd*0.75} 6.751u {vddd*0.5} 6.7515u {vddd*0.25} 6.752u 0
+ 7.25u 0 7.2505u {vddd*0.25} 7.251u {vddd*0.5} 7.2515u {vddd*0.75} 7.252u {vddd}
+ 7.75u {vddd} 7.7505u {vddd*0.75} 7.751u {vddd*0.5} 7.7515u {vddd*0.25} 7.752u 0
+ 8.25u 0 8.2505u {vddd*0.25} 8.251u {vddd*0.5} 8.2515u {vddd*0.75} 8.252u {vddd}
+ 8.75u {vddd} 8.7505u {vddd*0.75} 8.751u {vddd*0.5} 8.7515u {vddd*0.25} 8.752u 0
+ 9.25u 0 9.2505u {vddd*0.25} 9.251u {vddd*0.5} 9.2515u {vddd*0.75} 9.252u {vddd}
+ 9.75u {vddd} 9.7505u {vddd*0.75} 9.751u {vddd*0.5} 9.7515u {vddd*0.25} 9.752u 0
+ 10.25u 0 10.2505u {vddd*0.25} 10.251u {vddd*0.5} 10.2515u {vddd*0.75} 10.252u {vddd}
+ 10.75u {vddd} 10.7505u {vddd*0.75} 10.751u {vddd*0.5} 10.7515u {vddd*0.25} 10.752u 0
+ 11.25u 0 11.2505u {vddd*0.25} 11.251u {vddd*0.5} 11.2515u {vddd*0.75} 11.252u {vddd}
+ 11.75u {vddd} 11.7505u {vddd*0.75} 11.751u {vddd*0.5} 11.7515u {vddd*0.25} 11.752u 0
+ 12.25u 0 12.2505u {vddd*0.25} 12.251u {vddd*0.5} 12.2515u {vddd*0.75} 12.252u {vddd}
+ 12.75u {vddd} 12.7505u {vddd*0.75} 12.751u {vddd*0.5} 12.7515u {vddd*0.25} 12.752u 0
+ 13.25u 0 13.2505u {vddd*0.25} 13.251u {vddd*0.5} 13.2515u {vddd*0.75} 13.252u {vddd}
+ 13.75u {vddd} 13.7505u {vddd*0.75} 13.751u {vddd*0.5} 13.7515u {vddd*0.25} 13.752u 0
+ 14.25u 0 14.2505u {vddd*0.25} 14.251u {vddd*0.5} 14.2515u {vddd*0.75} 14.252u {vddd}
+ 14.75u {vddd} 14.7505u {vddd*0.75} 14.751u {vddd*0.5} 14.7515u {vddd*0.25} 14.752u 0
+ 15.25u 0 15.2505u {vddd*0.25} 15.251u {vddd*0.5} 15.2515u {vddd*0.75} 15.252u {vddd}
+ 15.75u {vddd} 15.7505u {vddd*0.75} 15.751u {vddd*0.5} 15.7515u {vddd*0.25} 15.752u 0
+ 16.25u 0 16.2505u {vddd*0.25} 16.251u {vddd*0.5} 16.2515u {vddd*0.75} 16.252u {vddd}
+ 16.75u {vddd} 16.7505u {vddd*0.75} 16.751u {vddd*0.5} 16.7515u {vddd*0.25} 16.752u 0
+ 17.25u 0 17.2505u {vddd*0.25} 17.251u {vddd*0.5} 17.2515u {vddd*0.75} 17.252u {vddd}
+ 17.75u {vddd} 17.7505u {vddd*0.75} 17.751u {vddd*0.5} 17.7515u {vddd*0.25} 17.752u 0
+ 18.25u 0 18.2505u {vddd*0.25} 18.251u {vddd*0.5} 18.2515u {vddd*0.75} 18.252u {vddd}
+ 18.75u {vddd} 18.7505u {vddd*0.75} 18.751u {vddd*0.5} 18.7515u {vddd*0.25} 18.752u 0
+ 19.25u 0 19.2505u {vddd*0.25} 19.251u {vddd*0.5} 19.2515u {vddd*0.75} 19.252u {vddd}
+ 19.75u {vddd} 19.7505u {vddd*0.75} 19.751u {vddd*0.5} 19.7515u {vddd*0.25} 19.752u 0)
rclk clk_source clk 100

.tran 1u 45u 0 20n
.save i(vdda) v(vdda) v(xadc.vbp) v(xadc.vbpc) v(xadc.vfold) v(xadc.vbn)
.save @n.xadc.xint1.x1.xm1.nsg13_lv_pmos[ids] @n.xadc.xint2.x1.xm1.nsg13_lv_pmos[ids]

.control
run
meas tran idd_mean avg i(vdda) from=25u to=45u
let idd_na = -idd_mean * 1e9

* bias outputs: distance from the rail each is parked at, worst over the last 20 us
let vbp_distance = abs(v(vdda) - v(xadc.vbp))
let vbpc_distance = abs(v(vdda) - v(xadc.vbpc))
let vfold_distance = abs(v(xadc.vfold))
let vbn_distance = abs(v(xadc.vbn))
meas tran vbp_park max vbp_distance from=25u to=45u
meas tran vbpc_park max vbpc_distance from=25u to=45u
meas tran vfold_park max vfold_distance from=25u to=45u
meas tran vbn_park max vbn_distance from=25u to=45u
let parks = vector(4)
let parks[0] = vbp_park
let parks[1] = vbpc_park
let parks[2] = vfold_park
let parks[3] = vbn_park
let bias_park_mv = 1e3 * maximum(parks)

* OTA tails: channel current of each tail device, larger of the two OTAs. The probes name the
* schematic devices, so they must follow the device names once integrator 1 is extracted.
let tail1 = abs(@n.xadc.xint1.x1.xm1.nsg13_lv_pmos[ids])
let tail2 = abs(@n.xadc.xint2.x1.xm1.nsg13_lv_pmos[ids])
meas tran tail1_max max tail1 from=25u to=45u
meas tran tail2_max max tail2 from=25u to=45u
let tails = vector(2)
let tails[0] = tail1_max
let tails[1] = tail2_max
let tail_off_na = 1e9 * maximum(tails)

echo "idd_na = $&idd_na"
echo "bias_park_mv = $&bias_park_mv"
echo "tail_off_na = $&tail_off_na"
.endc

.end
