* clock generator: non-overlap, early and late phases, enable

vdd vdda 0 {vdd}
vcm_source vcm_source 0 0.55
rcm vcm_source vcm 50

* 1 MHz clock, enabled after the first cycle and disabled again at 4.2 us
vclk clk_source 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_source clk 100
ven en_source 0 pwl(0 0 1.205u 0 1.207u {vdd} 4.205u {vdd} 4.207u 0)
ren en_source clk_en 100

xdut vdda 0 clk clk_en phi1 phi1b phi1e phi2 phi2b phi2e phi2eb phi2d phi2db strobe clkgen

* each phase line drives twelve 2u/0.4u switch gates and 300 um of route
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

.save v(vdda) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(phi2d) v(phi2db) v(strobe) i(vdd)

.control
tran 0.1n 7.2u
let half = mean(v(vdda))/2
let low = 0.1*mean(v(vdda))
let high = 0.9*mean(v(vdda))

* every event starts at -1, so a measure that misses its edge is caught
let times = vector(20)
let st_rise = -1
let st_fall = -1
let times = times*0 - 1
let e1 = -1
let e1e = -1
let e1b = -1
let s2 = -1
let s2e = -1
let s2b = -1
let s2eb = -1
let s2d = -1
let s2db = -1
let e2 = -1
let e2e = -1
let e2b = -1
let e2eb = -1
let e2d = -1
let e2db = -1
let s1 = -1
let s1e = -1
let s1b = -1

* phi1 family ends and phi2 family starts after clk falls at 2.7 us
meas tran e1 when v(phi1)=half fall=1 td=2.7u
meas tran e1e when v(phi1e)=half fall=1 td=2.7u
meas tran e1b when v(phi1b)=half rise=1 td=2.7u
meas tran s2 when v(phi2)=half rise=1 td=2.7u
meas tran s2e when v(phi2e)=half rise=1 td=2.7u
meas tran s2b when v(phi2b)=half fall=1 td=2.7u
meas tran s2eb when v(phi2eb)=half fall=1 td=2.7u
meas tran s2d when v(phi2d)=half rise=1 td=2.7u
meas tran s2db when v(phi2db)=half fall=1 td=2.7u

* phi2 family ends and phi1 family starts after clk rises at 3.2 us
meas tran e2 when v(phi2)=half fall=1 td=3.2u
meas tran e2e when v(phi2e)=half fall=1 td=3.2u
meas tran e2b when v(phi2b)=half rise=1 td=3.2u
meas tran e2eb when v(phi2eb)=half rise=1 td=3.2u
meas tran e2d when v(phi2d)=half fall=1 td=3.2u
meas tran e2db when v(phi2db)=half rise=1 td=3.2u
meas tran s1 when v(phi1)=half rise=1 td=3.2u
meas tran s1e when v(phi1e)=half rise=1 td=3.2u
meas tran s1b when v(phi1b)=half fall=1 td=3.2u

* the comparator strobe rises after phi1e ends and falls as phi2e rises
meas tran st_rise when v(strobe)=half rise=1 td=2.7u
meas tran st_fall when v(strobe)=half fall=1 td=2.7u

let times[0] = e1
let times[1] = e1e
let times[2] = e1b
let times[3] = s2
let times[4] = s2e
let times[5] = s2b
let times[6] = s2eb
let times[7] = s2d
let times[8] = s2db
let times[9] = e2
let times[10] = e2e
let times[11] = e2b
let times[12] = e2eb
let times[13] = e2d
let times[14] = e2db
let times[15] = s1
let times[16] = s1e
let times[17] = s1b
let times[18] = st_rise
let times[19] = st_fall
let missing = mean(times lt 0)*length(times)

* gaps between the last end of one family and the first start of the other
* phi2d and phi2db rise late on purpose, so they are left out of the largest gap
let end1 = times[0,2]
let start2 = times[3,8]
let start2_main = times[3,6]
let end2 = times[9,14]
let start1 = times[15,17]
let gaps = vector(4)
let gaps[0] = minimum(start2) - maximum(end1)
let gaps[1] = minimum(start1) - maximum(end2)
let gaps[2] = maximum(start2_main) - minimum(end1)
let gaps[3] = maximum(start1) - minimum(end2)
let gap_min_ns = 1e9*minimum(gaps)
let gap_max_ns = 1e9*maximum(gaps)
let phi2d_delay_ns = 1e9*(s2d - s2)
let leads = vector(4)
let leads[0] = e1 - e1e
let leads[1] = e1b - e1e
let leads[2] = e2 - e2e
let leads[3] = e2b - e2eb
let strobe_after_ns = 1e9*(st_rise - e1e)
let strobe_width_ns = 1e9*(st_fall - st_rise)
let early_lead_ns = 1e9*minimum(leads)

* opposite families active together, complements counted when low
let active1 = (v(phi1) gt half) | (v(phi1e) gt half) | (v(phi1b) lt half)
let active2 = (v(phi2) gt half) | (v(phi2e) gt half) | (v(phi2d) gt half) | (v(phi2b) lt half) | (v(phi2eb) lt half) | (v(phi2db) lt half)
let both = active1 & active2
let points = length(both)
let overlap_count = mean((both[1,points-1] - both[0,points-2]) gt 0.5)*(points-1)
* the strobe is high only while phi1e and phi2e are both low
let sboth = (v(strobe) gt half) & ((v(phi1e) gt half) | (v(phi2e) gt half))
let strobe_overlap = mean((sboth[1,points-1] - sboth[0,points-2]) gt 0.5)*(points-1)

* disabled from 4.7 us, with phases low, complements high and leakage only
let disabled = (time gt 4.7u)
let wrong1 = (v(strobe) gt low) | (v(phi1) gt low) | (v(phi1e) gt low) | (v(phi2) gt low) | (v(phi2e) gt low) | (v(phi2d) gt low)
let wrong2 = (v(phi1b) lt high) | (v(phi2b) lt high) | (v(phi2eb) lt high) | (v(phi2db) lt high)
let disabled_errors = mean(disabled & (wrong1 | wrong2))*points
meas tran current_enabled avg i(vdd) from=2.2u to=4.2u
meas tran current_disabled avg i(vdd) from=5.2u to=7.2u
let idd_enabled_ua = -1e6*current_enabled
let idd_disabled_na = -1e9*current_disabled

if missing > 0
  echo "error: $&missing phase edges not found"
else
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "phi2d_delay_ns = $&phi2d_delay_ns"
  echo "early_lead_ns = $&early_lead_ns"
  echo "strobe_after_ns = $&strobe_after_ns"
  echo "strobe_width_ns = $&strobe_width_ns"
  echo "strobe_overlap = $&strobe_overlap"
  echo "overlap_count = $&overlap_count"
  echo "disabled_errors = $&disabled_errors"
  echo "idd_enabled_ua = $&idd_enabled_ua"
  echo "idd_disabled_na = $&idd_disabled_na"
end
.endc

.end
