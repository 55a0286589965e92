* first integrator: input-referred offset from the x1 drift

* reltol 1e-3 over the configuration's 1e-4: x1 is read to 0.5 mV against 30 mV of drift at +10 mV
.options reltol=1e-3

* the supply ramps up over 1 us, so the operating point at t = 0 is the one with every node at 0
* (with mismatch, some samples found no operating point at full supply)
vdd vdda 0 pwl(0 0 1u {vdd})
vcmsrc vcmx 0 0.55
rcm vcmx vcm 50
vrpsrc vrpx 0 1.0
rrp vrpx vrefp 50
vrnsrc vrnx 0 0.1
rrn vrnx vrefn 50
* vin at vcm for cycles 6 to 21, 10 mV above it for cycles 22 to 37
vinsrc vinx 0 pwl(0 0.55 22.25u 0.55 22.252u 0.56)
rin vinx vin 1k

* bench phases with the clock generator's edges at tt (clock_comparator bench): clk rises at
* 0.251 us + k us, 50% points and full-swing edge times as the generator drives its loads, gaps of
* 15 to 16 ns, phi2d 2.4 ns behind phi2
vphi2e phi2e_source 0 pwl(0u {vdd} 0.25u {vdd} 0.25149u {vdd} 0.25212u 0 0.7696u 0 0.7716u {vdd} 1.25u {vdd}) r=0.25u
rphi2e phi2e_source phi2e 100
vphi2b phi2b_source 0 pwl(0u 0 0.25u 0 0.25185u 0 0.25355u {vdd} 0.77075u {vdd} 0.77205u 0 1.25u 0) r=0.25u
rphi2b phi2b_source phi2b 100
vphi2 phi2_source 0 pwl(0u {vdd} 0.25u {vdd} 0.2532u {vdd} 0.2544u 0 0.77135u 0 0.77345u {vdd} 1.25u {vdd}) r=0.25u
rphi2 phi2_source phi2 100
vphi2d phi2d_source 0 pwl(0u {vdd} 0.25u {vdd} 0.25555u {vdd} 0.25685u 0 0.7734u 0 0.776u {vdd} 1.25u {vdd}) r=0.25u
rphi2d phi2d_source phi2d 100
vphi2db phi2db_source 0 pwl(0u 0 0.25u 0 0.2539u 0 0.2561u {vdd} 0.77245u {vdd} 0.77435u 0 1.25u 0) r=0.25u
rphi2db phi2db_source phi2db 100
vphi1e phi1e_source 0 pwl(0u 0 0.25u 0 0.2695u 0 0.2715u {vdd} 0.75155u {vdd} 0.75225u 0 1.25u 0) r=0.25u
rphi1e phi1e_source phi1e 100
vphi1b phi1b_source 0 pwl(0u {vdd} 0.25u {vdd} 0.27065u {vdd} 0.27195u 0 0.75195u 0 0.75365u {vdd} 1.25u {vdd}) r=0.25u
rphi1b phi1b_source phi1b 100
vphi1 phi1_source 0 pwl(0u 0 0.25u 0 0.27125u 0 0.27335u {vdd} 0.75333u {vdd} 0.75448u 0 1.25u 0) r=0.25u
rphi1 phi1_source phi1 100

* decisions alternate every cycle, changing as the latch decides at the end of phi1
vd d 0 pulse(0 {vdd} 0.7535u 1n 1n 999n 2u)
vdb db 0 pulse({vdd} 0 0.7535u 1n 1n 999n 2u)
vreset reset 0 pwl(0 {vdd} 6.26u {vdd} 6.262u 0)

xbias vdda 0 0 vbp vbpc vfold vbn bias
xint1 vdda 0 vin vcm vrefp vrefn d db phi1 phi1b phi1e phi2 phi2b phi2e phi2d phi2db reset
+ vbp vbpc vfold vbn sump sumn x1p x1n x1p x1n cmg cmg integrator1

* next stage: integrator 2, and the comparator's Cff1 (1 Cu each side) with its top plate taken
* as ground; the latch would add only run time here
xint2 vdda 0 x1p x1n vcm phi1 phi1b phi1e phi2 phi2b phi2e reset vbp vbpc vfold vbn
+ sump2 sumn2 x2p x2n x2p x2n cmg2 cmg2 integrator2
xcffp x1p 0 cap_cmim w=5.72u l=5.72u
xcffn x1n 0 cap_cmim w=5.72u l=5.72u

.control
tran 1u 38.8u 0 20n
let x1 = v(x1p) - v(x1n)

* x1 is read at the end of phi1, before Cs2 and the comparator let go of it
meas tran x1start find x1 at=6.73u
meas tran x1middle find x1 at=22.73u
meas tran x1end find x1 at=38.73u

* 16 cycles each: drift at vcm is the offset, the extra drift at +10 mV is the gain
let driftzero = x1middle - x1start
let driftstep = x1end - x1middle
let gain = (driftstep - driftzero)/(16*10m)
let offset_mv = 1000*driftzero/(16*gain)
let gain_per_cycle = gain
echo "gain_per_cycle = $&gain_per_cycle"
echo "offset_mv = $&offset_mv"
.endc
.end
