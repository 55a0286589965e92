* bias start-up from power-down with both integrators as its load

vdd vdda 0 {vdd}
vcmsrc vcmx 0 0.55
rcm vcmx vcm 50
vrpsrc vrpx 0 1.0
rrp vrpx vrefp 50
vrnsrc vrnx 0 0.1
rrn vrnx vrefn 50
vinsrc vinx 0 0.55
rin vinx vin 1k

* EN rises at 0, the synchroniser drops pd 2 us later and starts the clock with it
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vphi1 phi1 0 pulse(0 {vdd} 2.01u 2n 2n 476n 1u)
vphi1b phi1b 0 pulse({vdd} 0 2.01u 2n 2n 476n 1u)
vphi1e phi1e 0 pulse(0 {vdd} 2.01u 2n 2n 471n 1u)
vphi2 phi2 0 pulse(0 {vdd} 2.51u 2n 2n 476n 1u)
vphi2b phi2b 0 pulse({vdd} 0 2.51u 2n 2n 476n 1u)
vphi2e phi2e 0 pulse(0 {vdd} 2.51u 2n 2n 471n 1u)
vphi2d phi2d 0 pulse(0 {vdd} 2.53u 2n 2n 456n 1u)
vphi2db phi2db 0 pulse({vdd} 0 2.53u 2n 2n 456n 1u)
vreset reset 0 {vdd}
vd d 0 0
vdb db 0 {vdd}

xbias vdda 0 pd vbp vbpc vfold vbn bias
xint1 vdda 0 vin vcm vrefp vrefn d db phi1 phi1b phi1e phi2 phi2b phi2e phi2d phi2db reset
+ vbp vbpc vfold vbn sump1 sumn1 x1p x1n x1p x1n cmg1 cmg1 integrator1
xint2 vdda 0 x1p x1n vcm phi1 phi1b phi1e phi2 phi2b phi2e reset vbp vbpc vfold vbn
+ sump2 sumn2 x2p x2n x2p x2n cmg2 cmg2 integrator2

.control
tran 2n 12u

* switching kicks are left out: only the middle of each phase, from 100 ns after its start
* to 30 ns before its early phase falls, counts
let phase = (time - 2.01u)/0.5u - floor((time - 2.01u)/0.5u)
let quiet = (((phase ge 0.2)*(phase le 0.94)) + (time lt 2.01u)) gt 0

* last time each output is seen outside 1% of its final value
let latest = 0
let found = 0
foreach node vbp vbpc vfold vbn
  meas tran final find v($node) at=11.8u
  let error = quiet*abs(v($node) - final)/abs(final)
  meas tran t_$node when error=0.01 cross=last
  let found = found + 1 + 0*t_$node
  if t_$node > latest
    let latest = t_$node
  end
end

* an output that never crossed the band gives no figure
if found = 4
  let settle_us = latest*1e6
  echo "settle_us = $&settle_us"
else
  echo "error: an output never settled within 1%"
end
.endc
.end
