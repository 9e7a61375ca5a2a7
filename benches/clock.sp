* clock phase order with the core's loads

.include build/clkgen.spice
.include clock_loads.inc

* Supply and common mode
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 100
Cvcm vcm 0 1n

* Clock through 50 Ohm with 2 ns edges, PD high at start, in p1 at 5.5 us, released in p1 at 8.2 us
Vclk clkin 0 pulse(0 {vdd} 100n 2n 2n 486.3n 976.6n)
Rclk clkin clk 50
Vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 52n 0 5.5u 0 5.502u {vdd} 8.2u {vdd} 8.202u 0)
Rpd pd_src pd 50

Xdut clk pd p1 p1b p1d p1db p2 p2b p2d p2db lat vdd 0 clkgen

* Loads of int1, int2, ffsum and the comparators
Xcore p1 p1b p1d p1db p2 p2b p2d p2db vcm vdd 0 core_phase_loads
Xsum p1d p1db p2d lat vcm vdd 0 sum_phase_loads

.control
set num_threads=1
save vdd p1 p1b p1d p1db p2 p2b p2d p2db lat clk vdd#branch
* Hold the step to 0.1 ns, since the gaps are read at 10% of the supply on slow edge tails
* Against 0.05 ns the gaps moved by at most 0.007 ns at tt, slow and fast, and with a 1 ns longest
* step by up to 1 ns.
tran 0.1n 10u

let lo = 0.1 * v(vdd)[0]
let hi = 0.9 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]

* Find the edges of the fourth cycle
meas tran clk_rise when v(clk)=mid rise=1 from=3u
meas tran p1_on when v(p1)=lo rise=1 from=3u
meas tran p1_off when v(p1)=lo fall=1 from=3u
meas tran p1_fall when v(p1)=mid fall=1 from=3u
meas tran p1_rise when v(p1)=mid rise=1 from=3u
meas tran p1d_start when v(p1d)=hi fall=1 from=3u
meas tran p1d_fall when v(p1d)=mid fall=1 from=3u
meas tran p1db_start when v(p1db)=lo rise=1 from=3u
meas tran p2_on when v(p2)=lo rise=1 from=3u
meas tran p2_fall when v(p2)=mid fall=1 from=3u
meas tran p2d_on when v(p2d)=lo rise=1 from=3u
meas tran p2d_off when v(p2d)=lo fall=1 from=3u
meas tran p2d_fall when v(p2d)=mid fall=1 from=3u
meas tran lat_rise when v(lat)=mid rise=1 from=3u
meas tran lat_low when v(lat)=lo fall=1 from=3u

* Gaps that the core needs
let lat_gap_ns = (p2d_on - lat_low) * 1e9
let p1_p2_gap_ns = (p2_on - p1_off) * 1e9
let p2d_p1_gap_ns = (p1_on - p2d_off) * 1e9
let strobe_gap_ns = (p2d_on - p1d_fall) * 1e9

* Order of the other edges
let p1d_end = p1d_start
if p1db_start lt p1d_start
  let p1d_end = p1db_start
end
let lat_after_p1_ns = (lat_rise - p1_fall) * 1e9
let decision_window_ns = (p1d_end - lat_rise) * 1e9
let p2d_after_p2_ns = (p2d_fall - p2_fall) * 1e9
let clk_to_p1_ns = (p1_rise - clk_rise) * 1e9

* Edges from 10% to 90%
let edge_max_ns = 0
foreach n p1 p1b p1d p1db p2 p2b p2d p2db lat
  meas tran tr_$n trig v($n) val=lo rise=1 td=3u targ v($n) val=hi rise=1 td=3u
  meas tran tf_$n trig v($n) val=hi fall=1 td=3u targ v($n) val=lo fall=1 td=3u
  if tr_$n * 1e9 gt edge_max_ns
    let edge_max_ns = tr_$n * 1e9
  end
  if tf_$n * 1e9 gt edge_max_ns
    let edge_max_ns = tf_$n * 1e9
  end
end

* Overlap of p1 and p2 phases over the whole run, power-down edges included
let ov_p1_p2 = vecmax(v(p1) * (v(p1) le v(p2)) + v(p2) * (v(p2) lt v(p1)))
let ov_p1d_p2 = vecmax(v(p1d) * (v(p1d) le v(p2)) + v(p2) * (v(p2) lt v(p1d)))
let ov_p1_p2d = vecmax(v(p1) * (v(p1) le v(p2d)) + v(p2d) * (v(p2d) lt v(p1)))
let ov_p1d_p2d = vecmax(v(p1d) * (v(p1d) le v(p2d)) + v(p2d) * (v(p2d) lt v(p1d)))
let ov_lat_p2d = vecmax(v(lat) * (v(lat) le v(p2d)) + v(p2d) * (v(p2d) lt v(lat)))
let overlap_max_v = ov_p1_p2
foreach pair ov_p1d_p2 ov_p1_p2d ov_p1d_p2d ov_lat_p2d
  if $pair gt overlap_max_v
    let overlap_max_v = $pair
  end
end

* Parked levels and supply current in power-down, clock running
meas tran pd_p1_max max v(p1) from=6.5u to=8.1u
meas tran pd_p1d_max max v(p1d) from=6.5u to=8.1u
meas tran pd_lat_max max v(lat) from=6.5u to=8.1u
meas tran pd_p2_min min v(p2) from=6.5u to=8.1u
meas tran pd_p2d_min min v(p2d) from=6.5u to=8.1u
* Average over two whole clock periods, since CLK still couples into the first gate
meas tran pd_supply avg vdd#branch from=6.0u to=7.9532u
let pd_current_na = -pd_supply * 1e9
meas tran act_supply avg vdd#branch from=2.0298u to=4.9596u
let active_current_ua = -act_supply * 1e6

* Time the first p1 after release
meas tran wake_p1_first when v(p1)=mid rise=1 from=8.2u
let wake_p1_delay_ns = (wake_p1_first - 8.2e-6) * 1e9

echo lat_gap_ns = $&lat_gap_ns
echo p1_p2_gap_ns = $&p1_p2_gap_ns
echo p2d_p1_gap_ns = $&p2d_p1_gap_ns
echo strobe_gap_ns = $&strobe_gap_ns
echo lat_after_p1_ns = $&lat_after_p1_ns
echo decision_window_ns = $&decision_window_ns
echo p2d_after_p2_ns = $&p2d_after_p2_ns
echo clk_to_p1_ns = $&clk_to_p1_ns
echo edge_max_ns = $&edge_max_ns
echo overlap_max_v = $&overlap_max_v
echo pd_p1_max_v = $&pd_p1_max
echo pd_p1d_max_v = $&pd_p1d_max
echo pd_lat_max_v = $&pd_lat_max
echo pd_p2_min_v = $&pd_p2_min
echo pd_p2d_min_v = $&pd_p2d_min
echo pd_current_na = $&pd_current_na
echo active_current_ua = $&active_current_ua
echo wake_p1_delay_ns = $&wake_p1_delay_ns
.endc

.end
