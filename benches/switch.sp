* transmission gate on-resistance from 0.1 to 1.0 V

vdd vdda 0 {vdd}

* mid-supply gate and rail gate, both closed
vmid amid 0 dc 0.55
emid bmid 0 amid 0 1
vmidsense bmid cmid dc 1m
xmid amid cmid vdda 0 vdda 0 tg_mid

vrail arail 0 dc 0.55
erail brail 0 arail 0 1
vrailsense brail crail dc 1m
xrail arail crail vdda 0 vdda 0 tg

* unpowered integrator1, which brings tg_mid and tg in with its netlist
xhost 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 integrator1

.control
dc vmid 0.1 1.0 0.01
let rmid=1m/abs(i(vmidsense))
let ron_max_kohm=vecmax(rmid)/1000
echo "ron_max_kohm = $&ron_max_kohm"

dc vrail 0.1 1.0 0.01
let rrail=1m/abs(i(vrailsense))
let tg_ron_max_kohm=vecmax(rrail)/1000
echo "tg_ron_max_kohm = $&tg_ron_max_kohm"
.endc
.end
