uvmon enable with the rail below the band
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail) v(en)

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

* ENABLE 20 MV BELOW THE FALLING TRIP
* The monitor is off for 2 us, so the bias, the tails and the preamp outputs start from their
* disabled levels, then en rises through its standard-cell buffer.
.control
if trip_ok gt 0
  let enable_low = trip_v - 0.020
  alter vrail pwl = [ 0 $&enable_low 5u $&enable_low ]
  alter ven_level pwl = [ 0 0 2u 0 2.001u 1 5u 1 ]
  tran 0.1n 5u 0 0.5n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en)=$&enable_half rise=1
  meas tran uv_lowest min v(uv) from=$&enable_edge to=5u
  let uv_low_ratio = uv_lowest/v(vdd)[0]
  set enable_s_low = "$&uv_low_ratio"
  destroy all

* WAKE-UP 50 MV ABOVE THE FALLING TRIP
  let enable_high = trip_v + 0.050
  alter vrail pwl = [ 0 $&enable_high 5u $&enable_high ]
  tran 0.1n 5u 0 0.5n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en)=$&enable_half rise=1
  meas tran wake_edge when v(uv)=$&enable_half fall=1 from=$&enable_edge
  let wake_ns = (wake_edge - enable_edge)*1e9
  set enable_s_wake = "$&wake_ns"
  destroy all

  echo "vth_fall_v = $&trip_v"
  echo "uv_low_ratio = $enable_s_low"
  echo "wake_ns = $enable_s_wake"
end
.endc
.end
