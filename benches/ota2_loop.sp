* second integrator: differential and common-mode loop gain and phase margin

* Without rshunt the .op of a state can fail on the comparator's floating input plates and on
* switch plates that no phase connects.
.options rshunt=1e12

vdd vdda 0 {vdd}
vcmsrc vcmx 0 0.55
rcm vcmx vcm 50

* phases: pulses with 2 ns edges for the transient, dc values set per state for .ac
vphi1 phi1 0 dc 0 pulse(0 {vdd} 10n 2n 2n 476n 1u)
vphi1b phi1b 0 dc {vdd} pulse({vdd} 0 10n 2n 2n 476n 1u)
vphi1e phi1e 0 dc 0 pulse(0 {vdd} 10n 2n 2n 471n 1u)
vphi2 phi2 0 dc 0 pulse(0 {vdd} 510n 2n 2n 476n 1u)
vphi2b phi2b 0 dc {vdd} pulse({vdd} 0 510n 2n 2n 476n 1u)
vphi2e phi2e 0 dc 0 pulse(0 {vdd} 510n 2n 2n 471n 1u)
vphi2eb phi2eb 0 dc {vdd} pulse({vdd} 0 510n 2n 2n 471n 1u)

* Ten reset cycles let the cmfb settle from the rail before the integrator runs. The summing nodes
* float in phi1, so output common-mode motion after release couples onto them and Cs2 takes back
* only about a fifth of it each cycle.
vreset reset 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.002u 0)

* comparator latch held in reset, d cleared
vstrobe strobe 0 0
vpd pd 0 {vdd}

xbias vdda 0 0 vbp vbpc vfold vbn bias

* x1 held at vcm in place of integrator 1, at the comparator too
xint2 vdda 0 vcm vcm vcm phi1 phi1b phi1e phi2 phi2b phi2e reset
+ vbp vbpc vfold vbn sump sumn op on x2p x2n cmo cmg integrator2

* comparator: Cff2 meets Cff1 and the latch input in phi1, and is let go in phi2
xcmp vdda 0 vcm vcm x2p x2n vcm phi1 phi1b strobe phi2 phi2b phi2eb dcmp dbcmp pd done comparator

* Tian probes at the loop breaks (plus side on the load, injection into the load)
vprobep x2p op dc 0 ac 0
iprobep 0 x2p dc 0 ac 0
vproben x2n on dc 0 ac 0
iproben 0 x2n dc 0 ac 0
vprobec cmg cmo dc 0 ac 0
iprobec 0 cmg dc 0 ac 0

* bench-only inductors: dc paths for the summing nodes and the cmfb gate, open above 1 Hz.
* They stay cut off by 1e15 Ohm during the transient and are set to 1 TH for the .ac only,
* because an inductor that large stalls the transient time step.
rsump sump lsump 1e15
lsump lsump 0 1
rsumn sumn lsumn 1e15
lsumn lsumn 0 1
rhold cmg lhold 1e15
lhold lhold hold 1

* a few microvolts on cmg move the open-loop output common mode by tens of millivolts, so the
* held level is href plus the output common-mode error against its transient value
vhref href 0 dc 0.3
vtgt tgt 0 dc 0.55
eavgp avgp 0 op 0 0.5
eavg avg avgp on 0 0.5
ehold hold href avg tgt 1

.control
setplot const
let vsupply = vector(2)
let cmgstate = vector(2)
let outcm = vector(2)
let incm = vector(2)
let worst = 1000 + 0*vector(4)
let trimmed = 0
let crossed = 0*vector(4)
let tranfound = 0

* clocked transient: common modes as the design holds them, at the end of each phase
tran 1n 20u
let const.vsupply[0] = v(vdda)[0]
let outcmtran = (v(op) + v(on))/2
let incmtran = (v(sump) + v(sumn))/2
meas tran cmg_phi1 find v(cmg) at=19.48u
meas tran cmg_phi2 find v(cmg) at=19.98u
meas tran outcm_phi1 find outcmtran at=19.48u
meas tran outcm_phi2 find outcmtran at=19.98u
meas tran incm_phi1 find incmtran at=19.48u
meas tran incm_phi2 find incmtran at=19.98u
meas tran outcm_before find outcmtran at=17.98u
let const.cmgstate[0] = cmg_phi1
let const.cmgstate[1] = cmg_phi2
let const.outcm[0] = outcm_phi1
let const.outcm[1] = outcm_phi2
let const.incm[0] = incm_phi1
let const.incm[1] = incm_phi2
let const.tranfound = 1 + 0*(cmg_phi1 + cmg_phi2 + outcm_phi1 + outcm_phi2 + incm_phi1 + incm_phi2)
let drift = 1e6*(outcm_phi2 - outcm_before)
echo "transient: output cm $&outcm_phi1 V (phi1), $&outcm_phi2 V (phi2), moved $&drift uV over the last two cycles"
echo "transient: input cm $&incm_phi1 V (phi1), $&incm_phi2 V (phi2)"

* dc paths in, reset released
alter rsump = 1m
alter rsumn = 1m
alter rhold = 1m
alter lsump = 1e12
alter lsumn = 1e12
alter lhold = 1e12
alter vreset dc = 0
foreach state 1 2
  let vs = const.vsupply[0]
  if $state = 1
    let holdlevel = const.cmgstate[0]
    let target = const.outcm[0]
    alter vphi1 dc = $&vs
    alter vphi1b dc = 0
    alter vphi1e dc = $&vs
    alter vphi2 dc = 0
    alter vphi2b dc = $&vs
    alter vphi2e dc = 0
    alter vphi2eb dc = $&vs
  else
    let holdlevel = const.cmgstate[1]
    let target = const.outcm[1]
    alter vphi1 dc = 0
    alter vphi1b dc = $&vs
    alter vphi1e dc = 0
    alter vphi2 dc = $&vs
    alter vphi2b dc = 0
    alter vphi2e dc = $&vs
    alter vphi2eb dc = 0
  end
  alter vhref dc = $&holdlevel
  alter vtgt dc = $&target

  * the .ac must sit at the transient's bias
  op
  let oc = (v(op) + v(on))/2
  if $state = 1
    let trim = 1e6*(v(cmg) - const.cmgstate[0])
  else
    let trim = 1e6*(v(cmg) - const.cmgstate[1])
  end
  echo "phi$state operating point: cmg trimmed by $&trim uV, output cm $&oc V"
  if abs(trim) > 2000
    let const.trimmed = 1
  end

  * differential loop: antisymmetric voltage, then current injection
  alter vprobep ac = 1
  alter vproben ac = -1
  ac dec 20 1 1g
  set first = $curplot
  let v1 = (v(x2p) - v(x2n))/2
  let i1 = (i(vprobep) - i(vproben))/2
  alter vprobep ac = 0
  alter vproben ac = 0
  alter iprobep ac = 1
  alter iproben ac = -1
  ac dec 20 1 1g
  alter iprobep ac = 0
  alter iproben ac = 0
  let v2 = (v(x2p) - v(x2n))/2
  let i2 = (i(vprobep) - i(vproben))/2
  let dd = {$first}.i1*v2 - {$first}.v1*i2
  let loop = -1/(1 - 1/(2*dd + {$first}.v1 + i2))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  * off-switch leakage at the summing nodes and at cmg pulls the gain down below about 100 Hz,
  * so the flat part is read as the largest gain under 1 MHz
  meas ac gdm max loopdb from=1 to=1e6
  if gdm < const.worst[0]
    let const.worst[0] = gdm
  end
  if vecmax(loopdb) > 0
    meas ac fdm when loopdb=0 fall=last
    meas ac pdm find loopph at=fdm
    let pmdm = 180 + pdm
    echo "phi$state differential loop: $&gdm dB, crossover $&fdm Hz, margin $&pmdm deg"
    if pmdm < const.worst[1]
      let const.worst[1] = pmdm
    end
    if $state = 1
      let const.crossed[0] = 1 + 0*pmdm
    else
      let const.crossed[1] = 1 + 0*pmdm
    end
  else
    echo "phi$state differential loop: $&gdm dB, never reaches 0 dB"
  end

  * common-mode loop
  alter vprobec ac = 1
  ac dec 20 1 1g
  set first = $curplot
  let v1 = v(cmg)
  let i1 = i(vprobec)
  alter vprobec ac = 0
  alter iprobec ac = 1
  ac dec 20 1 1g
  alter iprobec ac = 0
  let v2 = v(cmg)
  let i2 = i(vprobec)
  let dd = {$first}.i1*v2 - {$first}.v1*i2
  let loop = -1/(1 - 1/(2*dd + {$first}.v1 + i2))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac gcm max loopdb from=1 to=1e6
  if gcm < const.worst[2]
    let const.worst[2] = gcm
  end
  if vecmax(loopdb) > 0
    meas ac fcm when loopdb=0 fall=last
    meas ac pcm find loopph at=fcm
    let pmcm = 180 + pcm
    echo "phi$state common-mode loop: $&gcm dB, crossover $&fcm Hz, margin $&pmcm deg"
    if pmcm < const.worst[3]
      let const.worst[3] = pmcm
    end
    if $state = 1
      let const.crossed[2] = 1 + 0*pmcm
    else
      let const.crossed[3] = 1 + 0*pmcm
    end
  else
    echo "phi$state common-mode loop: $&gcm dB, never reaches 0 dB"
  end
end

* common modes against their design values: output at vcm (0.55 V), input at VSSA
if const.tranfound = 1
  let out_cm_error_mv = 1000*vecmax(abs(const.outcm - 0.55))
  let in_cm_mv = 1000*vecmax(abs(const.incm))
  echo "out_cm_error_mv = $&out_cm_error_mv"
  echo "in_cm_mv = $&in_cm_mv"
else
  echo "error: the transient did not reach its last cycle"
end

* A loop that never reaches 0 dB has no margin, so its margin figure is left out and its row fails.
if const.trimmed = 1
  echo "the .ac operating point is off the transient's output common mode, loop figures left out"
else
  let dm_gain_db = const.worst[0]
  let cm_gain_db = const.worst[2]
  echo "dm_gain_db = $&dm_gain_db"
  echo "cm_gain_db = $&cm_gain_db"
  if const.crossed[0]*const.crossed[1] = 1
    let dm_pm_deg = const.worst[1]
    echo "dm_pm_deg = $&dm_pm_deg"
  end
  if const.crossed[2]*const.crossed[3] = 1
    let cm_pm_deg = const.worst[3]
    echo "cm_pm_deg = $&cm_pm_deg"
  end
end
.endc
.end
