uvmon overvoltage enable, its wake-up and its kick on the undervoltage channel
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(ov) v(vdd) v(rail) v(en_ov)

* FALLING TRIP AT CODE 16, OVERVOLTAGE CHANNEL OFF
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

* OVERVOLTAGE CHANNEL ON, RAIL 5 MV ABOVE THE FALLING TRIP
* The rail comes down from 50 mV above the trip, so uv starts at rail-good inside the band. The
* channel is off until 2 us, then en_ov rises through its standard-cell buffer. uv must stay at
* rail-good through the kick of the channel's tails, and ov falls once the blanking ends.
.control
if trip_ok gt 0
  let enable_start = trip_v + 0.050
  let enable_rail = trip_v + 0.005
  alter vrail pwl = [ 0 $&enable_start 0.5u $&enable_start 1.5u $&enable_rail 4.5u $&enable_rail ]
  alter ven_ov_level pwl = [ 0 0 2u 0 2.001u 1 4.5u 1 ]
  tran 0.1n 4.5u 0 2n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en_ov)=$&enable_half rise=1
  meas tran uv_before find v(uv) at=1.9u
  meas tran uv_highest max v(uv) from=$&enable_edge to=4.5u
  meas tran ov_valid when v(ov)=$&enable_half fall=1 from=$&enable_edge
  let uv_kick_ratio = uv_highest/v(vdd)[0]
  let uv_flips = 0
  if uv_highest gt enable_half
    let uv_flips = 1
  end
  if uv_before gt enable_half
    echo "Error: ov enable: uv did not start at rail-good 5 mV above the falling trip"
  end
  let wake_ns = (ov_valid - enable_edge)*1e9
  set enable_s_kick = "$&uv_kick_ratio"
  set enable_s_flips = "$&uv_flips"
  set enable_s_wake = "$&wake_ns"
  destroy all

* OFF AND ON WITH A HIGH RAIL
* ov must read 0 while the channel is off, and must not show a not-over pulse from 20 ns after it
* has risen behind en_ov.
  alter vrail pwl = [ 0 1.10 3.5u 1.10 ]
  alter ven_ov_level pwl = [ 0 0 1u 0 1.001u 1 3.5u 1 ]
  tran 0.1n 3.5u 0 2n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en_ov)=$&enable_half rise=1
  meas tran ov_disabled max v(ov) from=0.5u to=$&enable_edge
  meas tran ov_up when v(ov)=$&enable_half rise=1 from=0.9u
  let ov_risen = ov_up + 20n
  meas tran ov_lowest min v(ov) from=$&ov_risen to=3.5u
  let ov_disabled_ratio = ov_disabled/v(vdd)[0]
  let ov_high_ratio = ov_lowest/v(vdd)[0]
  set enable_s_disabled = "$&ov_disabled_ratio"
  set enable_s_high = "$&ov_high_ratio"
  destroy all

  echo "vth_fall_v = $&trip_v"
  echo "uv_kick_ratio = $enable_s_kick"
  echo "uv_flips = $enable_s_flips"
  echo "ov_wake_ns = $enable_s_wake"
  echo "ov_disabled_ratio = $enable_s_disabled"
  echo "ov_high_ratio = $enable_s_high"
end
.endc
.end
