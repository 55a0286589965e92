* clock generator and comparator: phases, strobe, decisions and their levels

* accurate settings, as in every run that holds the latch (Design notes, Whole-circuit runs)
.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

vdd vdda 0 {vdd}
vdd_comparator vdda vdda_comparator 0
vcm_source vcm_source 0 0.55
rcm vcm_source vcm 50

* 1 MHz clock with 2 ns edges drawn every 0.5 ns; enabled at 1.1 us, disabled at 19.1 us
vclk clk_source 0 pwl(0 0 0.25u 0 0.2505u {vdd*0.25} 0.251u {vdd*0.5} 0.2515u {vdd*0.75} 0.252u {vdd}
+ 0.75u {vdd} 0.7505u {vdd*0.75} 0.751u {vdd*0.5} 0.7515u {vdd*0.25} 0.752u 0 1.25u 0) r=0.25u
rclk clk_source clk 100
ven en_source 0 pwl(0 0 1.1u 0 1.102u {vdd} 19.1u {vdd} 19.102u 0)
ren en_source clk_en 100
vpd pd_source 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0 19.1u 0 19.102u {vdd})
rpd pd_source pd 100

xclock vdda 0 clk clk_en done phi1 phi1b phi1e phi2 phi2b phi2e phi2eb phi2d phi2db strobe clkgen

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

* x1 and x2 through 3 kOhm, changed at k us for the strobe at k + 0.752 us, differential in mV:
* 1 (0, 0) balanced, expect 0        2 (10, 10) expect 1        3 (-10, -10) expect 0
* 4 (300, -140) expect 1             5 (300, -151.5) expect 0   6 (-300, 140) expect 0
* 7 (10, 10) expect 1                8 (0, 0) balanced after a one, expect 0
* 9 to 18: x1 from 0 to 18 mV in 2 mV steps with x2 at 0, for the trip point
* cases 4 and 5 sit 6.7 and 1 mV either side of the 1 : 2 balance, which a wrong Cff2 moves
* the shift sources stay at 0 except in the trip search at the end
vx1p x1p_source shift_p pwl(0 0.55 2u 0.55 2.01u 0.555 3u 0.555
+ 3.01u 0.545 4u 0.545 4.01u 0.7 6u 0.7
+ 6.01u 0.4 7u 0.4 7.01u 0.555 8u 0.555
+ 8.01u 0.55 10u 0.55 10.01u 0.551 11u 0.551
+ 11.01u 0.552 12u 0.552 12.01u 0.553 13u 0.553
+ 13.01u 0.554 14u 0.554 14.01u 0.555 15u 0.555
+ 15.01u 0.556 16u 0.556 16.01u 0.557 17u 0.557
+ 17.01u 0.558 18u 0.558 18.01u 0.559)
vx1n x1n_source shift_n pwl(0 0.55 2u 0.55 2.01u 0.545 3u 0.545
+ 3.01u 0.555 4u 0.555 4.01u 0.4 6u 0.4
+ 6.01u 0.7 7u 0.7 7.01u 0.545 8u 0.545
+ 8.01u 0.55 10u 0.55 10.01u 0.549 11u 0.549
+ 11.01u 0.548 12u 0.548 12.01u 0.547 13u 0.547
+ 13.01u 0.546 14u 0.546 14.01u 0.545 15u 0.545
+ 15.01u 0.544 16u 0.544 16.01u 0.543 17u 0.543
+ 17.01u 0.542 18u 0.542 18.01u 0.541)
vx2p x2p_source shift_p pwl(0 0.55 2u 0.55 2.01u 0.555 3u 0.555
+ 3.01u 0.545 4u 0.545 4.01u 0.48 5u 0.48
+ 5.01u 0.47425 6u 0.47425 6.01u 0.62 7u 0.62
+ 7.01u 0.555 8u 0.555 8.01u 0.55)
vx2n x2n_source shift_n pwl(0 0.55 2u 0.55 2.01u 0.545 3u 0.545
+ 3.01u 0.555 4u 0.555 4.01u 0.62 5u 0.62
+ 5.01u 0.62575 6u 0.62575 6.01u 0.48 7u 0.48
+ 7.01u 0.545 8u 0.545 8.01u 0.55)
vshift_p shift_p 0 dc 0
vshift_n shift_n 0 dc 0
rx1p x1p_source x1p 3k
rx1n x1n_source x1n 3k
rx2p x2p_source x2p 3k
rx2n x2n_source x2n 3k

xdut vdda_comparator 0 x1p x1n x2p x2n vcm phi1 phi1b strobe phi2 phi2b phi2eb d db pd done comparator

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

.save v(vdda) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(phi2d) v(phi2db)
.save v(strobe) v(done) v(d) v(db) v(xdut.top_p) v(xdut.top_n) i(vdd) i(vdd_comparator)

.control
tran 1n 21u 0 20n
let supply = mean(v(vdda))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let strobes = 18
let top_difference = v(xdut.top_p) - v(xdut.top_n)

* per strobe: start, end, done, levels after it, and the latch input as the strobe starts, before
* the latch's own kickback moves it
let st_rise = vector(strobes)*0 - 1
let st_fall = vector(strobes)*0 - 1
let done_at = vector(strobes)*0 - 1
let output_at = vector(strobes)*0 - 1
let d_after = vector(strobes)*0 - 1
let db_after = vector(strobes)*0 - 1
let input_mv = vector(strobes)*0
let k = 0
repeat $&strobes
  let window = 1u*k + 1.6u
  let rise_at = -1
  let start_at = -1
  let fall_at = -1
  let done_rise = -1
  meas tran rise_at when v(strobe)=half rise=1 td=$&window
  meas tran start_at when v(strobe)=low rise=1 td=$&window
  meas tran fall_at when v(strobe)=half fall=1 td=$&window
  meas tran done_rise when v(done)=half rise=1 td=$&window
  let st_rise[k] = rise_at
  let st_fall[k] = fall_at
  let done_at[k] = done_rise
  let settle = fall_at + 5n
  if fall_at > 0
    meas tran d_level find v(d) at=$&settle
    meas tran db_level find v(db) at=$&settle
    meas tran d_level_before find v(d) at=$&start_at
    meas tran db_level_before find v(db) at=$&start_at
    meas tran top_diff find top_difference at=$&start_at
    let d_after[k] = d_level
    let db_after[k] = db_level
    let input_mv[k] = 1e3*top_diff

    * outputs are timed only when they change, as the SR latch holds a repeated decision
    let output_at[k] = done_rise
    if (d_level gt half) ne (d_level_before gt half)
      let d_edge = -1
      meas tran d_edge when v(d)=half cross=1 td=$&start_at
      let output_at[k] = output_at[k] + (d_edge - output_at[k])*(d_edge gt output_at[k])
    end
    if (db_level gt half) ne (db_level_before gt half)
      let db_edge = -1
      meas tran db_edge when v(db)=half cross=1 td=$&start_at
      let output_at[k] = output_at[k] + (db_edge - output_at[k])*(db_edge gt output_at[k])
    end
  end
  let k = k + 1
end
let missing = mean((st_rise lt 0) | (st_fall lt 0) | (done_at lt 0))*strobes

* decisions, with d and db at valid, complementary levels after every strobe; a case left at a
* mid level counts as wrong as well
let decided = d_after gt half
let valid = ((d_after lt low) & (db_after gt high)) | ((d_after gt high) & (db_after lt low))
let mid_level_decisions = strobes - mean(valid)*strobes
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let wrong_decisions = mean((decided[0,7] ne expected) | (valid[0,7] eq 0))*8
let balanced_decision = decided[7]
let strobe_width_ns = 1e9*maximum(st_fall - st_rise)

* decision time to done, or to the later of the d and db edges, for decisions either way
let t_decide_ns = 1e9*maximum(output_at - st_rise)
let ones_timed = decided*(output_at gt done_at)
let zeros_timed = (decided eq 0)*(output_at gt done_at)
let t_one_ns = 1e9*maximum(ones_timed*(output_at - st_rise))
let t_zero_ns = 1e9*maximum(zeros_timed*(output_at - st_rise))
let one_edges = mean(ones_timed)*strobes
let zero_edges = mean(zeros_timed)*strobes

* trip point at the latch input: midway between the last 0 and the first 1 of the sweep
let sweep_input = input_mv[8,17]
let sweep_decided = decided[8,17]
let ones = mean(sweep_decided)*10
let first_one = 10 - ones
let trip_mv = -1000
let monotonic = 1
if (ones > 0) & (ones < 10)
  let trip_mv = (sweep_input[first_one] + sweep_input[first_one - 1])/2
  let monotonic = mean(sweep_decided[first_one,9])
end

* phi2d once per strobe, after it
let phi2d_rises = 0
let k = 0
repeat $&strobes
  let window = 1u*k + 1.6u
  let edge_at = -1
  meas tran edge_at when v(phi2d)=half rise=1 td=$&window
  let phi2d_rises = phi2d_rises + ((edge_at gt st_fall[k]) & (edge_at lt st_rise[k] + 0.5u))
  let k = k + 1
end
let phi2d_missing = strobes - phi2d_rises

* gaps of one cycle: clk falls at 4.75 us and rises at 5.25 us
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
meas tran e1 when v(phi1)=half fall=1 td=4.7u
meas tran e1e when v(phi1e)=half fall=1 td=4.7u
meas tran e1b when v(phi1b)=half rise=1 td=4.7u
meas tran s2 when v(phi2)=half rise=1 td=4.7u
meas tran s2e when v(phi2e)=half rise=1 td=4.7u
meas tran s2b when v(phi2b)=half fall=1 td=4.7u
meas tran s2eb when v(phi2eb)=half fall=1 td=4.7u
meas tran s2d when v(phi2d)=half rise=1 td=4.7u
meas tran s2db when v(phi2db)=half fall=1 td=4.7u
meas tran e2 when v(phi2)=half fall=1 td=5.2u
meas tran e2e when v(phi2e)=half fall=1 td=5.2u
meas tran e2b when v(phi2b)=half rise=1 td=5.2u
meas tran e2eb when v(phi2eb)=half rise=1 td=5.2u
meas tran e2d when v(phi2d)=half fall=1 td=5.2u
meas tran e2db when v(phi2db)=half rise=1 td=5.2u
meas tran s1 when v(phi1)=half rise=1 td=5.2u
meas tran s1e when v(phi1e)=half rise=1 td=5.2u
meas tran s1b when v(phi1b)=half fall=1 td=5.2u
let times = vector(18)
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
let missing = missing + mean(times lt 0)*length(times)

* gaps between the last end of one family and the first start of the other; phi2d waits for the
* decision on purpose, so it is left out of the largest gap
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
let leads[3] = e2b - e2e
let early_lead_ns = 1e9*minimum(leads)

* opposite families active together, complements counted when low, over the whole run
let active1 = (v(phi1) gt half) | (v(phi1e) gt half) | (v(phi1b) lt half)
let active2 = (v(phi2) gt half) | (v(phi2e) gt half) | (v(phi2d) gt half) | (v(phi2b) lt half) | (v(phi2eb) lt half) | (v(phi2db) lt half)
let both = active1 & active2
let points = length(both)
let overlap_count = mean((both[1,points-1] - both[0,points-2]) gt 0.5)*(points-1)
let sboth = (v(strobe) gt half) & ((v(phi1e) gt half) | (v(phi2e) gt half))
let strobe_overlap = mean((sboth[1,points-1] - sboth[0,points-2]) gt 0.5)*(points-1)

* disabled from 19.6 us: phases and strobe low, complements high
let disabled = (time gt 19.6u)
let wrong1 = (v(strobe) gt low) | (v(phi1) gt low) | (v(phi1e) gt low) | (v(phi2) gt low) | (v(phi2e) gt low) | (v(phi2d) gt low)
let wrong2 = (v(phi1b) lt high) | (v(phi2b) lt high) | (v(phi2eb) lt high) | (v(phi2db) lt high)
let disabled_errors = mean(disabled & (wrong1 | wrong2))*points
meas tran current_enabled avg i(vdd) from=2u to=18u
meas tran current_disabled avg i(vdd) from=20u to=21u
meas tran comparator_enabled avg i(vdd_comparator) from=2u to=18u
let idd_enabled_ua = -1e6*current_enabled
let idd_disabled_na = -1e9*current_disabled
let comparator_ua = 1e6*comparator_enabled

* trip search where the sweep holds no trip point, as under mismatch: the shift sources move x1 and
* x2 by the same amount, and the first strobe of a short run is read at each step, halving a span
* of +/-200 mV
let trip_searched = 0
if (ones eq 0) | (ones eq 10)
  let trip_searched = 1
  set main_plot = "$curplot"
  set half_level = "$&half"
  set low_level = "$&low"
  let shift_low = -0.2
  let shift_high = 0.2
  let input_low = 0
  let input_high = 0
  let bound_errors = 0
  let step = 0
  repeat 11
    let shift = (shift_low + shift_high)/2
    if step eq 0
      let shift = shift_low
    end
    if step eq 1
      let shift = shift_high
    end
    let shift_side = shift/2
    alter vshift_p dc = $&shift_side
    let shift_side = -shift/2
    alter vshift_n dc = $&shift_side
    tran 1n 2u 0 20n
    set search_plot = "$curplot"
    let probe_start = -1
    let probe_fall = -1
    let probe_d = 0
    let probe_diff = 0
    meas tran probe_start when v(strobe)=$low_level rise=1 td=1.6u
    meas tran probe_fall when v(strobe)=$half_level fall=1 td=1.6u
    if (probe_start gt 0) & (probe_fall gt 0)
      let probe_settle = probe_fall + 5n
      let probe_top = v(xdut.top_p) - v(xdut.top_n)
      meas tran probe_d find v(d) at=$&probe_settle
      meas tran probe_diff find probe_top at=$&probe_start
    end
    set probe_level = "$&probe_d"
    set probe_input = "$&probe_diff"
    set probe_found = "$&probe_fall"
    setplot $main_plot
    destroy $search_plot

    let probe_one = $probe_level gt half
    let probe_mv = 1e3*$probe_input
    let missing = missing + ($probe_found lt 0)
    if step eq 0
      let bound_errors = bound_errors + probe_one
      let input_low = probe_mv
    end
    if step eq 1
      let bound_errors = bound_errors + (probe_one eq 0)
      let input_high = probe_mv
    end
    if step gt 1
      if probe_one
        let shift_high = shift
        let input_high = probe_mv
      else
        let shift_low = shift
        let input_low = probe_mv
      end
    end
    let step = step + 1
  end
  if bound_errors eq 0
    let trip_mv = (input_low + input_high)/2
  end
end

if missing > 0
  echo "error: $&missing strobe, done or phase edges not found"
else
  if (trip_mv < -100) | (monotonic < 1)
    echo "error: neither the sweep nor the search found a single trip point"
  else
    echo "gap_min_ns = $&gap_min_ns"
    echo "gap_max_ns = $&gap_max_ns"
    echo "phi2d_delay_ns = $&phi2d_delay_ns"
    echo "phi2d_missing = $&phi2d_missing"
    echo "early_lead_ns = $&early_lead_ns"
    echo "strobe_width_ns = $&strobe_width_ns"
    echo "strobe_overlap = $&strobe_overlap"
    echo "overlap_count = $&overlap_count"
    echo "disabled_errors = $&disabled_errors"
    echo "t_decide_ns = $&t_decide_ns"
    if one_edges gt 0
      echo "t_one_ns = $&t_one_ns"
    end
    if zero_edges gt 0
      echo "t_zero_ns = $&t_zero_ns"
    end
    echo "wrong_decisions = $&wrong_decisions"
    echo "mid_level_decisions = $&mid_level_decisions"
    echo "balanced_decision = $&balanced_decision"
    echo "trip_mv = $&trip_mv"
    echo "trip_searched = $&trip_searched"
    echo decisions of the 18 strobes: $&decided
    echo "idd_enabled_ua = $&idd_enabled_ua"
    echo "idd_disabled_na = $&idd_disabled_na"
    echo "comparator_ua = $&comparator_ua"
  end
end
.endc

.end
