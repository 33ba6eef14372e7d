uvmon overvoltage delay at 10 mV overdrive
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
.save v(ov) v(uv) v(vdd) v(rail)
.include trim_code.spice

* RISING TRIP AT THE CODE
.control
alter ven_ov_level pwl = [ 0 1 1 1 ]
set trip_ov
let trip_edge = 0
let trip_lo = trim_ov_nominal - 0.05
let trip_hi = trim_ov_nominal + 0.05
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include trip_search.spice

* STEPS TO 10 MV ABOVE THE TRIP
* From 50 mV below the trip, and from the bottom of the rail's range (0.85 V), where one side of
* the preamp starves. The delay runs from the middle of the rail's 1 ns edge to ov at half the supply.
.control
if trip_ok gt 0
  let delay_high = trip_v + 0.010
  let delay_start = trip_v - 0.050
  let delay_middle = (delay_start + delay_high)/2
  alter vrail pwl = [ 0 $&delay_start 50n $&delay_start 51n $&delay_high 0.3u $&delay_high ]
  tran 0.1n 0.3u 0 0.25n
  let delay_half = v(vdd)[0]/2
  meas tran delay_s trig v(rail) val=$&delay_middle rise=1 targ v(ov) val=$&delay_half rise=1
  let tpd_ns = delay_s*1e9
  set delay_s_tpd = "$&tpd_ns"
  destroy all

  let delay_middle = (0.85 + delay_high)/2
  alter vrail pwl = [ 0 0.85 50n 0.85 51n $&delay_high 0.3u $&delay_high ]
  tran 0.1n 0.3u 0 0.25n
  let delay_half = v(vdd)[0]/2
  meas tran delay_low_s trig v(rail) val=$&delay_middle rise=1 targ v(ov) val=$&delay_half rise=1
  let tpd_low_ns = delay_low_s*1e9
  set delay_s_low = "$&tpd_low_ns"
  destroy all

  echo "ov_vth_rise_v = $&trip_v"
  echo "ov_tpd_ns = $delay_s_tpd"
  echo "ov_tpd_low_ns = $delay_s_low"
end
.endc
.end
