uvmon trim code changes on an enabled monitor
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail) v(xdut.tap)

* FALLING TRIP AT CODE 15
* Codes 15 and 16 differ in every bit, so the change switches the whole tree and all three tap
* capacitors. Code 15 has the higher trip of the two.
.control
alter vcode0 dc = 1
alter vcode1 dc = 1
alter vcode2 dc = 1
alter vcode3 dc = 1
let trip_edge = 1
let trip_lo = 0.950 + 0.0026*(16 - 15) - 0.05
let trip_hi = 0.950 + 0.0026*(16 - 15) + 0.05
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include trip_search.spice

* CODE CHANGES 3 MV ABOVE THAT TRIP
* The rail comes down from 60 mV above and settles, the code goes to 16 at 3 us and back to 15 at
* 5 us with preset low. A case is a change after which uv is above half the supply.
.control
if trip_ok gt 0
  let change_level = trip_v + 0.003
  let change_start = trip_v + 0.060
  alter vrail pwl = [ 0 $&change_start 0.5u $&change_start 1.5u $&change_level 7u $&change_level ]
  alter vchange4 pwl = [ 0 0 3u 0 3.001u 1 5u 1 5.001u 0 7u 0 ]
  alter vchange3 pwl = [ 0 0 3u 0 3.001u -1 5u -1 5.001u 0 7u 0 ]
  alter vchange2 pwl = [ 0 0 3u 0 3.001u -1 5u -1 5.001u 0 7u 0 ]
  alter vchange1 pwl = [ 0 0 3u 0 3.001u -1 5u -1 5.001u 0 7u 0 ]
  alter vchange0 pwl = [ 0 0 3u 0 3.001u -1 5u -1 5.001u 0 7u 0 ]
  tran 0.2n 7u 0 2n
  let change_half = v(vdd)[0]/2
  meas tran uv_before max v(uv) from=2.5u to=3u
  meas tran uv_up max v(uv) from=3u to=5u
  meas tran uv_back max v(uv) from=5u to=7u
  meas tran tap_at_15 find v(xdut.tap) at=2.9u
  meas tran tap_at_16 find v(xdut.tap) at=4.9u
  meas tran tap_low min v(xdut.tap) from=5u to=5.5u
  let change_flips = (uv_up gt change_half) + (uv_back gt change_half)
  let tap_dip_mv = (tap_at_15 - tap_low)*1e3
  let tap_step_mv = (tap_at_16 - tap_at_15)*1e3
  set change_s_before = "$&uv_before"
  set change_s_half = "$&change_half"
  set change_s_flips = "$&change_flips"
  set change_s_dip = "$&tap_dip_mv"
  set change_s_step = "$&tap_step_mv"
  set change_s_trip = "$&trip_v"
  destroy all

* FALLING TRIP AT CODE 8
* Code 8, with bits 4 and 2 on the quiet node, gave the largest tail at ss_cold of codes 0, 8, 16 and 24.
  alter vchange4 pwl = [ 0 0 1 0 ]
  alter vchange3 pwl = [ 0 0 1 0 ]
  alter vchange2 pwl = [ 0 0 1 0 ]
  alter vchange1 pwl = [ 0 0 1 0 ]
  alter vchange0 pwl = [ 0 0 1 0 ]
  alter vcode2 dc = 0
  alter vcode1 dc = 0
  alter vcode0 dc = 0
end
let change_ok = trip_ok
let trip_lo = 0.950 + 0.0026*(16 - 8) - 0.05
let trip_hi = 0.950 + 0.0026*(16 - 8) + 0.05
.endc
.include trip_search.spice

* DROP ONTO THE TRIP
* The rail falls in 1 ns from 1.10 V to 2 mV above that trip. The unselected plates follow the rail
* slowly through the quiet node, so the tap's tail must not flag it.
.control
if change_ok*trip_ok gt 0
  let drop_level = trip_v + 0.002
  alter vrail pwl = [ 0 1.10 2u 1.10 2.001u $&drop_level 5u $&drop_level ]
  tran 0.2n 5u 0 2n
  let drop_half = v(vdd)[0]/2
  meas tran drop_uv max v(uv) from=2u to=5u
  let drop_flags = drop_uv gt drop_half
  let change_before = $change_s_before
  let change_half = $change_s_half
  if change_before gt change_half
    echo "Error: trim change: uv was not at rail-good before the first change"
  else
    echo "vth_fall_v = $change_s_trip"
    echo "vth_fall_code8_v = $&trip_v"
    echo "tap_step_mv = $change_s_step"
    echo "tap_dip_mv = $change_s_dip"
    echo "flips = $change_s_flips"
    echo "drop_flags = $&drop_flags"
  end
end
.endc
.end
