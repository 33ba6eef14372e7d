uvmon overvoltage hysteresis at the rail
.include fixture.spice
.include static_inputs.spice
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
.control
let hys_rise = trip_v
let hys_ok = trip_ok
let trip_edge = 1
let trip_lo = hys_rise - 0.0234
let trip_hi = hys_rise + 0.0022
.endc

* FALLING TRIP
* From 23.4 mV below the rising trip to 2.2 mV above it, as in the undervoltage bench.
.include trip_search.spice
.control
if hys_ok gt 0
  if trip_ok gt 0
    let vhys_mv = 1000*(hys_rise - trip_v)
    echo "ov_vth_rise_v = $&hys_rise"
    echo "ov_vth_fall_v = $&trip_v"
    echo "ov_vhys_mv = $&vhys_mv"
  end
end
.endc
.end
