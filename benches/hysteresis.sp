uvmon hysteresis at the rail
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail)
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
.control
let hys_fall = trip_v
let hys_ok = trip_ok
let trip_edge = 0
let trip_lo = hys_fall - 0.0022
let trip_hi = hys_fall + 0.0234
.endc

* RISING TRIP
* From 2.2 mV below the falling trip to 23.4 mV above it, 128 steps of the resolution, so that a
* hysteresis that collapsed is still read and the search takes two trials fewer than over 100 mV.
.include trip_search.spice
.control
if hys_ok gt 0
  if trip_ok gt 0
    let vhys_mv = 1000*(trip_v - hys_fall)
    echo "vth_fall_v = $&hys_fall"
    echo "vth_rise_v = $&trip_v"
    echo "vhys_mv = $&vhys_mv"
  end
end
.endc
.end
