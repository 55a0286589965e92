* comparator: decision time and sign at 1 mV weighted input

vdd vdda 0 {vdd}
vdd_comparator vdda vdda_comparator 0
vcm_source vcm_source 0 0.55
rcm vcm_source vcm 50

* phases from the clock generator, which starts in power-down and is enabled at 1.2 us
vclk clk_source 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_source clk 100
ven en_source 0 pwl(0 0 1.205u 0 1.207u {vdd})
ren en_source clk_en 100
* pd falls with the enable, as the sequencer's pd does ahead of the wake count
vpd pd 0 pwl(0 {vdd} 1.205u {vdd} 1.207u 0)
xclock vdda 0 clk clk_en phi1 phi1b phi1e phi2 phi2b phi2e phi2eb phi2d phi2db strobe clkgen

* integrator switch gates on the phase lines
.subckt gates_nmos line vcm
xm vcm line vcm 0 sg13_lv_nmos w=24u l=0.4u ng=12 m=1
croute line 0 30f
.ends
.subckt gates_pmos line vcm vdda
xm vcm line vcm vdda sg13_lv_pmos w=24u l=0.4u ng=12 m=1
croute line 0 30f
.ends
xload1 phi1 vcm gates_nmos
xload1e phi1e vcm gates_nmos
xload2 phi2 vcm gates_nmos
xload2e phi2e vcm gates_nmos
xload2d phi2d vcm gates_nmos
xload1b phi1b vcm vdda gates_pmos
xload2b phi2b vcm vdda gates_pmos
xload2eb phi2eb vcm vdda gates_pmos
xload2db phi2db vcm vdda gates_pmos

* x1 and x2 from the integrator outputs, 3 kOhm each, set in the middle of phi2
* every input sits exactly at vcm in power-down, the symmetric case for the latch
* (x1 + 2 x2)/3 per phi1 from 1.2 us: -1 mV, +1 mV, -1 mV, then +1 mV and -1 mV
* with x1 = +-300 mV cancelled by x2, which checks the 1 : 2 weight
.param small=0.5m big=0.15 trim=0.75m
vx1p x1p_source 0 pwl(0 0.55 0.95u 0.55 0.96u {0.55-small} 1.95u {0.55-small} 1.96u {0.55+small} 2.95u {0.55+small}
+ 2.96u {0.55-small} 3.95u {0.55-small} 3.96u {0.55+big} 4.95u {0.55+big} 4.96u {0.55-big})
vx1n x1n_source 0 pwl(0 0.55 0.95u 0.55 0.96u {0.55+small} 1.95u {0.55+small} 1.96u {0.55-small} 2.95u {0.55-small}
+ 2.96u {0.55+small} 3.95u {0.55+small} 3.96u {0.55-big} 4.95u {0.55-big} 4.96u {0.55+big})
vx2p x2p_source 0 pwl(0 0.55 0.95u 0.55 0.96u {0.55-small} 1.95u {0.55-small} 1.96u {0.55+small} 2.95u {0.55+small}
+ 2.96u {0.55-small} 3.95u {0.55-small} 3.96u {0.55-big/2+trim} 4.95u {0.55-big/2+trim} 4.96u {0.55+big/2-trim})
vx2n x2n_source 0 pwl(0 0.55 0.95u 0.55 0.96u {0.55+small} 1.95u {0.55+small} 1.96u {0.55-small} 2.95u {0.55-small}
+ 2.96u {0.55+small} 3.95u {0.55+small} 3.96u {0.55+big/2-trim} 4.95u {0.55+big/2-trim} 4.96u {0.55-big/2+trim})
rx1p x1p_source x1p 3k
rx1n x1n_source x1n 3k
rx2p x2p_source x2p 3k
rx2n x2n_source x2n 3k

xdut vdda_comparator 0 x1p x1n x2p x2n vcm phi1 phi1b strobe phi2 phi2b phi2eb d db pd comparator

* d and db each drive two dac select switches and a logic input
.subckt decision_load line vcm vdda
xn1 vcm line vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xn2 vcm line vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xp1 vcm line vcm vdda sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xp2 vcm line vcm vdda sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xin out line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xip out line vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
croute line 0 10f
.ends
xload_d d vcm vdda decision_load
xload_db db vcm vdda decision_load

.save v(vdda) v(strobe) v(d) v(db) i(vdd_comparator)

.control
tran 0.1n 6.7u
let supply = mean(v(vdda))
let half = supply/2

* strobe rising edges, decisions expected 1, 0, 1, 0
let strobe_at = vector(4)
let strobe_at = strobe_at*0 - 1
let settled = vector(4)
let settled = settled*0 - 1
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
meas tran s1 when v(strobe)=half rise=1 td=2.6u
meas tran s2 when v(strobe)=half rise=1 td=3.6u
meas tran s3 when v(strobe)=half rise=1 td=4.6u
meas tran s4 when v(strobe)=half rise=1 td=5.6u
let strobe_at[0] = s1
let strobe_at[1] = s2
let strobe_at[2] = s3
let strobe_at[3] = s4
let missing = mean(strobe_at lt 0)*length(strobe_at)

* d settled within 10% of its final level
let rise90 = 0.9*supply
let fall10 = 0.1*supply
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
meas tran d1 when v(d)=rise90 rise=1 td=2.6u
meas tran d2 when v(d)=fall10 fall=1 td=3.6u
meas tran d3 when v(d)=rise90 rise=1 td=4.6u
meas tran d4 when v(d)=fall10 fall=1 td=5.6u
let settled[0] = d1
let settled[1] = d2
let settled[2] = d3
let settled[3] = d4

* a decision not found within 100 ns of its strobe counts as 1 us
let delays = settled - strobe_at
let late = (delays lt 0) | (delays gt 100n)
let delays = delays*(1 - late) + 1u*late
let t_decide_ns = 1e9*maximum(delays)

* d and db held through phi2 and the next phi1
let expected = vector(4)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let wrong_decisions = 0
let k = 0
repeat 4
  let t_phi2 = 2.95u + k*1u
  let t_phi1 = 3.6u + k*1u
  meas tran dmid find v(d) at=$&t_phi2
  meas tran dbmid find v(db) at=$&t_phi2
  meas tran dlate find v(d) at=$&t_phi1
  meas tran dblate find v(db) at=$&t_phi1
  let level = expected[k]*supply
  let bad = (abs(dmid - level) gt half) | (abs(dbmid + level - supply) gt half)
  let bad = bad | (abs(dlate - level) gt half) | (abs(dblate + level - supply) gt half)
  let wrong_decisions = wrong_decisions + bad
  let k = k + 1
end

* supply current in power-down (from the operating point, clk running) and converting
meas tran current_powerdown avg i(vdd_comparator) from=0.3u to=1.2u
let idd_powerdown_na = 1e9*current_powerdown
meas tran current_enabled avg i(vdd_comparator) from=2.2u to=6.2u
let idd_enabled_ua = 1e6*current_enabled

if missing > 0
  echo "error: $&missing strobe edges not found"
else
  echo "t_decide_ns = $&t_decide_ns"
  echo "wrong_decisions = $&wrong_decisions"
  echo "idd_powerdown_na = $&idd_powerdown_na"
  echo "idd_enabled_ua = $&idd_enabled_ua"
end
.endc

.end
