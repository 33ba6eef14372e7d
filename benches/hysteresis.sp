uvmon hysteresis at the rail
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail)

* FALLING TRIP AT CODE 16
.control
alter vcode4 dc = 1
let trip_edge = 1
let trip_lo = 0.90
let trip_hi = 1.00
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
let trip_lo = 0.90
let trip_hi = 1.00
.endc

* RISING TRIP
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
