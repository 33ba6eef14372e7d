Divider tap ratio, trim steps and tap settling

* CONVERGENCE
* As in the fixture: the bias cell's overvoltage branch floats while it is off.
.option rshunt=1e12

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* RAIL
* A 10 mV fall at 20 ns (code 16), 400 ns (code 0) and 860 ns (code 31). Each code is set 300 ns
* before its step, because the tap's capacitors recharge through the mux after a code change.
vrail railsource 0 pwl(0 0.957 20n 0.957 21n 0.947 100n 0.947 101n 0.957
+ 400n 0.957 401n 0.947 480n 0.947 481n 0.957 860n 0.957 861n 0.947 940n 0.947 941n 0.957)
rrail railsource rail 10

* TRIM CODE
* Codes 16, 0 and 31 for the steps, then from 1080 ns codes 0 to 31 for 300 ns each, because after
* a code change the tap's capacitors settle through the mux with up to 48 ns at ss_cold.
vstep0 trimsource0 count0 pwl(0 0 560n 0 561n {vdd} 1040n {vdd} 1041n 0)
vstep1 trimsource1 count1 pwl(0 0 560n 0 561n {vdd} 1040n {vdd} 1041n 0)
vstep2 trimsource2 count2 pwl(0 0 560n 0 561n {vdd} 1040n {vdd} 1041n 0)
vstep3 trimsource3 count3 pwl(0 0 560n 0 561n {vdd} 1040n {vdd} 1041n 0)
vstep4 trimsource4 count4 pwl(0 {vdd} 100n {vdd} 101n 0 560n 0 561n {vdd} 1040n {vdd} 1041n 0)
vcount0 count0 0 pulse(0 {vdd} 1380n 1n 1n 299n 600n)
vcount1 count1 0 pulse(0 {vdd} 1680n 1n 1n 599n 1200n)
vcount2 count2 0 pulse(0 {vdd} 2280n 1n 1n 1199n 2400n)
vcount3 count3 0 pulse(0 {vdd} 3480n 1n 1n 2399n 4800n)
vcount4 count4 0 pulse(0 {vdd} 5880n 1n 1n 4799n 9600n)
rtrim0 trimsource0 trimgate0 1k
rtrim1 trimsource1 trimgate1 1k
rtrim2 trimsource2 trimgate2 1k
rtrim3 trimsource3 trimgate3 1k
rtrim4 trimsource4 trimgate4 1k
xtrim0 trimgate0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xtrim1 trimgate1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim2 trimgate2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim3 trimgate3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim4 trimgate4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1

* OVERVOLTAGE TRIM CODE
* The same codes as the undervoltage tree until the overvoltage first-edge runs, which set their own.
vov_select0 ov_source0 trimgate0 dc 0
vov_select1 ov_source1 trimgate1 dc 0
vov_select2 ov_source2 trimgate2 dc 0
vov_select3 ov_source3 trimgate3 dc 0
vov_select4 ov_source4 trimgate4 dc 0
xtrim_ov0 ov_source0 vss vss vdd vdd trim_ov0 sky130_fd_sc_hd__buf_1
xtrim_ov1 ov_source1 vss vss vdd vdd trim_ov1 sky130_fd_sc_hd__buf_1
xtrim_ov2 ov_source2 vss vss vdd vdd trim_ov2 sky130_fd_sc_hd__buf_1
xtrim_ov3 ov_source3 vss vss vdd vdd trim_ov3 sky130_fd_sc_hd__buf_1
xtrim_ov4 ov_source4 vss vss vdd vdd trim_ov4 sky130_fd_sc_hd__buf_1

* DIVIDER
xdut rail tap tap_ov trim0 trim1 trim2 trim3 trim4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4 vdd vss uvmon_divider

* NEXT STAGES
ibias ibias vss 10u
vreference vref_source vss 0.6
rreference vref_source vref 1k
xbias ibias vdd vdd pbias nbias pbias_ovp pbias_ovd ov_on vdd vss uvmon_bias
xpreamp tap vref outp outn pbias nbias vdd vss uvmon_preamp
xpreamp_ov vref tap_ov outp_ov outn_ov pbias_ovp nbias vdd vss uvmon_preamp
* The decision stage is held in preset, as in the trim search while the tap settles. Left free at
* ss, 125 C, 1.62 V and low passives, the code-16 step ended 0.15 mV below the trip, the stage flipped
* 60 ns later and its kickback through the preamp moved the tap by 5 % of the step.
xdecision outp outn cmp vdd vdd pbias vdd vss uvmon_decision
xbuffer cmp vdd uv vdd vss uvmon_buffer
xdecision_ov outp_ov outn_ov cmp_ov vdd ov_on pbias_ovd vdd vss uvmon_decision
xbuffer_ov cmp_ov ov_on ov vdd vss uvmon_buffer
cov ov vss 10f
xload_ov ov vss vss vdd vdd ov_load sky130_fd_sc_hd__inv_1
cuv uv vss 10f
xload uv vss vss vdd vdd uv_load sky130_fd_sc_hd__inv_1

* Gear integration, because the trapezoidal rule rings on the stiff rail node.
.option method=gear

.control
save v(tap) v(tap_ov) v(rail) i(vrail) v(xdut.fine0) v(xdut.fine16) v(xdut.fine31)

* SETTLING
* Settling times run from the middle of the rail edge until the tap stays within
* 37 %, 10 % or 5 % of the step. The time constant is the 10 % time over ln 10.
tran 0.05n 940n 0 0.25n
let edges = vector(3)
let edges[0] = 20.5n
let edges[1] = 400.5n
let edges[2] = 860.5n
let settle37 = vector(3)
let settle10 = vector(3)
let settle5 = vector(3)
let overshoot = vector(3)
let window = 0
while window < 3
  let edge = edges[window]
  let before = edge - 1.5n
  let last = edge + 78n
  meas tran tap_start find v(tap) at=$&before
  meas tran tap_end find v(tap) at=$&last
  let swing = tap_start - tap_end
  let inside = (time gt edge) * (time lt last)
  let error = (v(tap) - tap_end) / swing
  let settle37[window] = vecmax((abs(error) gt 0.368) * inside * (time - edge)) * 1e9
  let settle10[window] = vecmax((abs(error) gt 0.1) * inside * (time - edge)) * 1e9
  let settle5[window] = vecmax((abs(error) gt 0.05) * inside * (time - edge)) * 1e9
  let overshoot[window] = -vecmin(error * inside) * 100
  let window = window + 1
end
let tau_tap_ns = settle10[0] / ln(10)
let settle_37_ns = settle37[0]
let settle_10_ns = settle10[0]
let settle_5_ns = settle5[0]
let overshoot_pct = overshoot[0]
let tau_c0_ns = settle10[1] / ln(10)
let settle_5_c0_ns = settle5[1]
let overshoot_c0_pct = overshoot[1]
let tau_c31_ns = settle10[2] / ln(10)
let settle_5_c31_ns = settle5[2]
let overshoot_c31_pct = overshoot[2]
meas tran rail_current avg i(vrail) from=5n to=19n
let idiv_ua = -rail_current * 1e6
print tau_tap_ns settle_37_ns settle_10_ns settle_5_ns overshoot_pct idiv_ua
print tau_c0_ns settle_5_c0_ns overshoot_c0_pct tau_c31_ns settle_5_c31_ns overshoot_c31_pct

* RATIO OF EVERY CODE
tran 1n 10.68u 0 4n
let ratio = vector(32)
let ov_ratio = vector(32)
let code = 0
while code < 32
  let sample = 1375n + code * 300n
  meas tran tap_code find v(tap) at=$&sample
  meas tran rail_code find v(rail) at=$&sample
  let ratio[code] = tap_code / rail_code
  meas tran tap_ov_code find v(tap_ov) at=$&sample
  let ov_ratio[code] = tap_ov_code / rail_code
  let code = code + 1
end
let trip = 0.6 / ratio
let step = vector(31)
let code = 0
while code < 31
  let step[code] = (trip[code] - trip[code + 1]) * 1e3
  let code = code + 1
end
let ratio_c0 = ratio[0]
let ratio_c16 = ratio[16]
let ratio_c31 = ratio[31]
let balance_c16_v = trip[16]
let step_mv = (trip[0] - trip[31]) / 31 * 1e3
let step_min_mv = vecmin(step)
let step_max_mv = vecmax(step)

* MUX ERROR
* Drop from the selected fine tap to the output, referred to the rail.
let mux = v(tap) - v(xdut.fine0)
meas tran mux0 find mux at=1375n
let mux = v(tap) - v(xdut.fine16)
meas tran mux16 find mux at=6175n
let mux = v(tap) - v(xdut.fine31)
meas tran mux31 find mux at=10675n
let mux_error = vector(3)
let mux_error[0] = abs(mux0)
let mux_error[1] = abs(mux16)
let mux_error[2] = abs(mux31)
let mux_error_mv = vecmax(mux_error) * 1e3 / ratio_c16
print ratio_c0 ratio_c16 ratio_c31 balance_c16_v step_mv step_min_mv step_max_mv mux_error_mv

* OVERVOLTAGE RATIOS
let ov_trip = 0.6 / ov_ratio
let ov_step = vector(31)
let code = 0
while code < 31
  let ov_step[code] = (ov_trip[code] - ov_trip[code + 1]) * 1e3
  let code = code + 1
end
let ov_ratio_c0 = ov_ratio[0]
let ov_ratio_c16 = ov_ratio[16]
let ov_ratio_c31 = ov_ratio[31]
let ov_step_mv = (ov_trip[0] - ov_trip[31]) / 31 * 1e3
let ov_step_min_mv = vecmin(ov_step)
let ov_step_max_mv = vecmax(ov_step)
print ov_ratio_c0 ov_ratio_c16 ov_ratio_c31 ov_step_mv ov_step_min_mv ov_step_max_mv

* FIRST EDGE AND TAIL
* Codes 0, 16 and 31, each from its settled state, the rail falling 10 mV in 1 ns at 20 ns. The final
* tap is its share of the rail before the edge applied to the rail after it, because the tap carries
* no DC current, so a slow tail counts as well. The first-edge error is the tap's move 1 ns after the
* rail's edge has ended against that final move, less one, and is negative where the tap moves too
* little. The tail is the share of the final move still to come 100 ns and 300 ns after the edge.
setplot const
let tail_codes = vector(3)
let tail_codes[1] = 16
let tail_codes[2] = 31
let first_edge = vector(3)
let tail_100 = vector(3)
let tail_300 = vector(3)
let tail_supply = @vvdd[dc]
let window = 0
while window < 3
  let code = tail_codes[window]
  let level0 = tail_supply*(code - 2*floor(code/2))
  let level1 = tail_supply*(floor(code/2) - 2*floor(code/4))
  let level2 = tail_supply*(floor(code/4) - 2*floor(code/8))
  let level3 = tail_supply*(floor(code/8) - 2*floor(code/16))
  let level4 = tail_supply*floor(code/16)
  alter vstep0 pwl = [ 0 $&level0 1u $&level0 ]
  alter vstep1 pwl = [ 0 $&level1 1u $&level1 ]
  alter vstep2 pwl = [ 0 $&level2 1u $&level2 ]
  alter vstep3 pwl = [ 0 $&level3 1u $&level3 ]
  alter vstep4 pwl = [ 0 $&level4 1u $&level4 ]
  alter vrail pwl = [ 0 0.957 20n 0.957 21n 0.947 1u 0.947 ]
  tran 0.05n 330n 0 0.25n
  meas tran tap_before find v(tap) at=19n
  meas tran rail_before find v(rail) at=19n
  meas tran rail_after find v(rail) at=320n
  meas tran tap_first find v(tap) at=22n
  meas tran tap_later find v(tap) at=120.5n
  meas tran tap_last find v(tap) at=320.5n
  let tap_final = tap_before*rail_after/rail_before
  let move = tap_before - tap_final
  let first_edge[window] = ((tap_before - tap_first)/move - 1)*100
  let tail_100[window] = (tap_later - tap_final)/move*100
  let tail_300[window] = (tap_last - tap_final)/move*100
  let window = window + 1
end
let first_edge_c0_pct = first_edge[0]
let first_edge_c16_pct = first_edge[1]
let first_edge_c31_pct = first_edge[2]
let tail_100ns_c0_pct = tail_100[0]
let tail_100ns_c16_pct = tail_100[1]
let tail_100ns_c31_pct = tail_100[2]
let tail_300ns_c0_pct = tail_300[0]
let tail_300ns_c16_pct = tail_300[1]
let tail_300ns_c31_pct = tail_300[2]
print first_edge_c0_pct first_edge_c16_pct first_edge_c31_pct
print tail_100ns_c0_pct tail_100ns_c16_pct tail_100ns_c31_pct tail_300ns_c0_pct tail_300ns_c16_pct tail_300ns_c31_pct

* OVERVOLTAGE FIRST EDGE AND TAIL
* As above on the overvoltage tap, the rail rising 10 mV from 1.045 V, its trip at code 16.
alter vstep0 pwl = [ 0 0 1u 0 ]
alter vstep1 pwl = [ 0 0 1u 0 ]
alter vstep2 pwl = [ 0 0 1u 0 ]
alter vstep3 pwl = [ 0 0 1u 0 ]
alter vstep4 pwl = [ 0 0 1u 0 ]
let window = 0
while window < 3
  let code = tail_codes[window]
  let level0 = tail_supply*(code - 2*floor(code/2))
  let level1 = tail_supply*(floor(code/2) - 2*floor(code/4))
  let level2 = tail_supply*(floor(code/4) - 2*floor(code/8))
  let level3 = tail_supply*(floor(code/8) - 2*floor(code/16))
  let level4 = tail_supply*floor(code/16)
  alter vov_select0 dc = $&level0
  alter vov_select1 dc = $&level1
  alter vov_select2 dc = $&level2
  alter vov_select3 dc = $&level3
  alter vov_select4 dc = $&level4
  alter vrail pwl = [ 0 1.045 20n 1.045 21n 1.055 1u 1.055 ]
  tran 0.05n 330n 0 0.25n
  meas tran tap_before find v(tap_ov) at=19n
  meas tran rail_before find v(rail) at=19n
  meas tran rail_after find v(rail) at=320n
  meas tran tap_first find v(tap_ov) at=22n
  meas tran tap_later find v(tap_ov) at=120.5n
  meas tran tap_last find v(tap_ov) at=320.5n
  let tap_final = tap_before*rail_after/rail_before
  let move = tap_final - tap_before
  let first_edge[window] = ((tap_first - tap_before)/move - 1)*100
  let tail_100[window] = (tap_final - tap_later)/move*100
  let tail_300[window] = (tap_final - tap_last)/move*100
  let window = window + 1
end
let ov_first_edge_c0_pct = first_edge[0]
let ov_first_edge_c16_pct = first_edge[1]
let ov_first_edge_c31_pct = first_edge[2]
let ov_tail_100ns_c0_pct = tail_100[0]
let ov_tail_100ns_c16_pct = tail_100[1]
let ov_tail_100ns_c31_pct = tail_100[2]
let ov_tail_300ns_c0_pct = tail_300[0]
let ov_tail_300ns_c16_pct = tail_300[1]
let ov_tail_300ns_c31_pct = tail_300[2]
print ov_first_edge_c0_pct ov_first_edge_c16_pct ov_first_edge_c31_pct
print ov_tail_100ns_c0_pct ov_tail_100ns_c16_pct ov_tail_100ns_c31_pct ov_tail_300ns_c0_pct ov_tail_300ns_c16_pct ov_tail_300ns_c31_pct
.endc
.end
