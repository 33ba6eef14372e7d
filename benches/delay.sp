uvmon delay at 10 mV overdrive
.include fixture.spice
.include static_inputs.spice

* BLOCKS
* Every block's schematic is included, so that a configuration that lists only its drawn block
* still finds the others. signoff drops the copies of the cells that it supplies itself.
.include ../cells/uvmon_divider.spice
.include ../cells/uvmon_bias.spice
.include ../cells/uvmon_preamp.spice
.include ../cells/uvmon_decision.spice
.include ../cells/uvmon_buffer.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail) v(xdut.tap) v(xdut.outp) v(xdut.outn) v(xdut.cmp)
.include trim_code.spice

* FALLING TRIP AT THE CODE
.control
let trip_edge = 1
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include trip_search.spice

* STEPS TO 10 MV BELOW THE TRIP
* The delay runs from the middle of the rail's 1 ns edge to uv at half the supply.
.control
if trip_ok gt 0
  let delay_low = trip_v - 0.010
  let delay_start = trip_v + 0.050
  let delay_middle = (delay_start + delay_low)/2
  alter vrail pwl = [ 0 $&delay_start 50n $&delay_start 51n $&delay_low 0.3u $&delay_low ]
  tran 0.1n 0.3u 0 0.25n
  let delay_half = v(vdd)[0]/2
  meas tran delay_s trig v(rail) val=$&delay_middle fall=1 targ v(uv) val=$&delay_half rise=1
  let tpd_ns = delay_s*1e9
  set delay_s_tpd = "$&tpd_ns"

  * SPLIT OF THE DELAY
  * tap: from the rail's middle to the tap's own middle, between its values just before the edge and
  * at the end; preamp: from there to the crossing of the preamp's outputs; decision: from there to
  * the decision stage's output at half the supply; buffer: from there to uv at half the supply.
  meas tran tap_start find v(xdut.tap) at=49n
  meas tran tap_end find v(xdut.tap) at=0.299u
  let tap_middle = (tap_start + tap_end)/2
  let preamp_input = v(xdut.outp) - v(xdut.outn)
  meas tran split_rail_abs when v(rail)=$&delay_middle fall=1
  meas tran split_tap_abs when v(xdut.tap)=$&tap_middle fall=1
  meas tran split_cross_abs when preamp_input=0 fall=1 from=50n
  meas tran split_cmp_abs when v(xdut.cmp)=$&delay_half rise=1 from=50n
  meas tran split_uv_abs when v(uv)=$&delay_half rise=1 from=50n
  let split_tap_ns = (split_tap_abs - split_rail_abs)*1e9
  let split_preamp_ns = (split_cross_abs - split_tap_abs)*1e9
  let split_decision_ns = (split_cmp_abs - split_cross_abs)*1e9
  let split_buffer_ns = (split_uv_abs - split_cmp_abs)*1e9
  set delay_s_split_tap = "$&split_tap_ns"
  set delay_s_split_preamp = "$&split_preamp_ns"
  set delay_s_split_decision = "$&split_decision_ns"
  set delay_s_split_buffer = "$&split_buffer_ns"
  destroy all

  let delay_middle = (1.10 + delay_low)/2
  alter vrail pwl = [ 0 1.10 50n 1.10 51n $&delay_low 0.3u $&delay_low ]
  tran 0.1n 0.3u 0 0.25n
  let delay_half = v(vdd)[0]/2
  meas tran delay_high_s trig v(rail) val=$&delay_middle fall=1 targ v(uv) val=$&delay_half rise=1
  let tpd_high_ns = delay_high_s*1e9
  set delay_s_high = "$&tpd_high_ns"
  destroy all

  echo "vth_fall_v = $&trip_v"
  echo "tpd_ns = $delay_s_tpd"
  echo "tpd_high_ns = $delay_s_high"
  echo "tap_ns = $delay_s_split_tap"
  echo "preamp_ns = $delay_s_split_preamp"
  echo "decision_ns = $delay_s_split_decision"
  echo "buffer_ns = $delay_s_split_buffer"
end
.endc
.end
