Divider tap ratio, trim steps and tap settling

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

* DIVIDER
xdut rail tap trim0 trim1 trim2 trim3 trim4 vdd vss uvmon_divider

* NEXT STAGES
ibias ibias vss 10u
vreference vref_source vss 0.6
rreference vref_source vref 1k
xbias ibias vdd pbias nbias vdd vss uvmon_bias
xpreamp tap vref outp outn pbias nbias vdd vss uvmon_preamp
* The decision stage is held in preset, as in the trim search while the tap settles. Left free at
* ss, 125 C, 1.62 V and low passives, the code-16 step ended 0.15 mV below the trip, the stage flipped
* 60 ns later and its kickback through the preamp moved the tap by 5 % of the step.
xdecision outp outn cmp vdd vdd pbias vdd vss uvmon_decision
xbuffer cmp uv vdd vss uvmon_buffer
cuv uv vss 10f
xload uv vss vss vdd vdd uv_load sky130_fd_sc_hd__inv_1

* Gear integration, because the trapezoidal rule rings on the stiff rail node.
.option method=gear

.control
save v(tap) v(rail) i(vrail) v(xdut.fine0) v(xdut.fine16) v(xdut.fine31)

* SETTLING
* Settling times run from the middle of the rail edge until the tap stays within
* 37 %, 10 % or 5 % of the step. The time constant is the 10 % time over ln 10.
* The first-edge error is the tap's move 1 ns after the rail's edge has ended, against its whole
* move, less one: the share of the step that the tap's capacitors carry wrongly and the string
* must settle later. It is negative where the tap moves too little.
tran 0.05n 940n 0 0.25n
let edges = vector(3)
let edges[0] = 20.5n
let edges[1] = 400.5n
let edges[2] = 860.5n
let settle37 = vector(3)
let settle10 = vector(3)
let settle5 = vector(3)
let overshoot = vector(3)
let first_edge = vector(3)
let window = 0
while window < 3
  let edge = edges[window]
  let before = edge - 1.5n
  let first = edge + 1.5n
  let last = edge + 78n
  meas tran tap_start find v(tap) at=$&before
  meas tran tap_first find v(tap) at=$&first
  meas tran tap_end find v(tap) at=$&last
  let swing = tap_start - tap_end
  let inside = (time gt edge) * (time lt last)
  let error = (v(tap) - tap_end) / swing
  let settle37[window] = vecmax((abs(error) gt 0.368) * inside * (time - edge)) * 1e9
  let settle10[window] = vecmax((abs(error) gt 0.1) * inside * (time - edge)) * 1e9
  let settle5[window] = vecmax((abs(error) gt 0.05) * inside * (time - edge)) * 1e9
  let overshoot[window] = -vecmin(error * inside) * 100
  let first_edge[window] = ((tap_start - tap_first) / swing - 1) * 100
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
let first_edge_c16_pct = first_edge[0]
let first_edge_c0_pct = first_edge[1]
let first_edge_c31_pct = first_edge[2]
print first_edge_c0_pct first_edge_c16_pct first_edge_c31_pct

* RATIO OF EVERY CODE
tran 1n 10.68u 0 4n
let ratio = vector(32)
let code = 0
while code < 32
  let sample = 1375n + code * 300n
  meas tran tap_code find v(tap) at=$&sample
  meas tran rail_code find v(rail) at=$&sample
  let ratio[code] = tap_code / rail_code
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
.endc
.end
