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
let trip_lo = 0.9026
let trip_hi = 1.0026
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include trip_search.spice

* CODE CHANGES 3 MV ABOVE THAT TRIP
* The rail comes down from 60 mV above and settles, the code goes to 16 at 3 us and back to 15 at
* 5 us with preset low. A case is a change after which uv rises above half the supply.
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
  tran 0.2n 7u 0 0.5n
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
  if uv_before gt change_half
    echo "Error: trim change: uv was not at rail-good before the first change"
  else
    echo "vth_fall_v = $&trip_v"
    echo "tap_step_mv = $&tap_step_mv"
    echo "tap_dip_mv = $&tap_dip_mv"
    echo "flips = $&change_flips"
  end
end
.endc
.end
