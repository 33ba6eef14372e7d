uvmon falling trip at codes 0, 16 and 31
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail)

* CODE 0
.control
let trip_edge = 1
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
let trip_lo = 0.95
let trip_hi = 1.05
.endc
.include trip_search.spice
.control
let divider_ok = trip_ok
let divider_code0 = trip_v
alter vcode4 dc = 1
let trip_lo = 0.90
let trip_hi = 1.00
.endc

* CODE 16
.include trip_search.spice
.control
let divider_ok = divider_ok*trip_ok
let divider_code16 = trip_v
alter vcode3 dc = 1
alter vcode2 dc = 1
alter vcode1 dc = 1
alter vcode0 dc = 1
let trip_lo = 0.85
let trip_hi = 0.95
.endc

* CODE 31
.include trip_search.spice
.control
if divider_ok*trip_ok gt 0
  let divider_step_mv = 1000*(divider_code0 - trip_v)/31
  echo "vth_code0_v = $&divider_code0"
  echo "vth_code16_v = $&divider_code16"
  echo "vth_code31_v = $&trip_v"
  echo "step_mv = $&divider_step_mv"
end
.endc
.end
