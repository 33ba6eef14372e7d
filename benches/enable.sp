uvmon enable, wake-up and the state after en
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail) v(en) i(vsupply)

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
* The operating point is taken with en low, so the bias, the tails and the preamp outputs start from
* their disabled levels. en rises through its standard-cell buffer after 0.5 us.
.control
if trip_ok gt 0
  let enable_low = trip_v - 0.020
  alter vrail pwl = [ 0 $&enable_low 3u $&enable_low ]
  alter ven_level pwl = [ 0 0 0.5u 0 0.501u 1 3u 1 ]
  tran 0.1n 3u 0 2n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en)=$&enable_half rise=1
  meas tran uv_lowest min v(uv) from=$&enable_edge to=3u
  let uv_low_ratio = uv_lowest/v(vdd)[0]
  set enable_s_low = "$&uv_low_ratio"
  destroy all

* WAKE-UP 50 MV ABOVE THE FALLING TRIP
  let enable_high = trip_v + 0.050
  alter vrail pwl = [ 0 $&enable_high 3u $&enable_high ]
  tran 0.1n 3u 0 2n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en)=$&enable_half rise=1
  meas tran wake_edge when v(uv)=$&enable_half fall=1 from=$&enable_edge
  let wake_ns = (wake_edge - enable_edge)*1e9
  set enable_s_wake = "$&wake_ns"
  destroy all

* STATE AFTER EN, 5 MV ABOVE THE FALLING TRIP
* After en the rising trip is in force, so a rail inside the band stays flagged. The first run
* enables after 2 us off. In the second the rail comes down from 50 mV above the trip, the monitor
* reads it good, and en is pulsed low for 100 ns. uv is read 3 us after en rises.
  let enable_band = trip_v + 0.005
  alter vrail pwl = [ 0 $&enable_band 5u $&enable_band ]
  alter ven_level pwl = [ 0 0 2u 0 2.001u 1 5u 1 ]
  tran 0.1n 5u 0 2n
  meas tran band_after_off find v(uv) at=5u
  let band_off_ratio = band_after_off/v(vdd)[0]
  set enable_s_band_off = "$&band_off_ratio"
  destroy all
  alter vrail pwl = [ 0 $&enable_high 0.5u $&enable_high 1.5u $&enable_band 8u $&enable_band ]
  alter ven_level pwl = [ 0 1 4u 1 4.001u 0 4.1u 0 4.101u 1 8u 1 ]
  tran 0.1n 8u 0 2n
  meas tran band_before_pulse find v(uv) at=4u
  meas tran band_after_pulse find v(uv) at=7.1u
  let band_before_ratio = band_before_pulse/v(vdd)[0]
  let band_pulse_ratio = band_after_pulse/v(vdd)[0]
  set enable_s_band_before = "$&band_before_ratio"
  set enable_s_band_pulse = "$&band_pulse_ratio"
  destroy all

* SUPPLY CURRENT THROUGH THE BLANKING WITH PRESET HELD
* As in the trim search: preset is high before en rises and stays high, with the rail at the trip.
* The blanking ends where uv falls, and the current is averaged from en to there.
  alter vrail pwl = [ 0 $&trip_v 3u $&trip_v ]
  alter ven_level pwl = [ 0 0 0.5u 0 0.501u 1 3u 1 ]
  alter vpreset_level pwl = [ 0 1 3u 1 ]
  tran 0.1n 3u 0 2n
  let enable_half = v(vdd)[0]/2
  meas tran enable_edge when v(en)=$&enable_half rise=1
  meas tran blank_edge when v(uv)=$&enable_half fall=1 from=$&enable_edge
  meas tran wake_supply avg i(vsupply) from=$&enable_edge to=$&blank_edge
  let idd_wake_ua = -wake_supply*1e6
  let blank_ns = (blank_edge - enable_edge)*1e9
  set enable_s_idd_wake = "$&idd_wake_ua"
  set enable_s_blank = "$&blank_ns"
  destroy all

  echo "vth_fall_v = $&trip_v"
  echo "uv_low_ratio = $enable_s_low"
  echo "wake_ns = $enable_s_wake"
  echo "band_after_off_ratio = $enable_s_band_off"
  echo "band_before_pulse_ratio = $enable_s_band_before"
  echo "band_after_pulse_ratio = $enable_s_band_pulse"
  echo "preset_blank_ns = $enable_s_blank"
  echo "idd_wake_ua = $enable_s_idd_wake"

* CASES OFF THE STATED STATE
* The rail-good reading before the pulse, and uv at 1 after each enable.
  let band_before = $enable_s_band_before
  let band_off = $enable_s_band_off
  let band_pulse = $enable_s_band_pulse
  let band_errors = 0
  if band_before gt 0.5
    let band_errors = band_errors + 1
  end
  if band_off lt 0.5
    let band_errors = band_errors + 1
  end
  if band_pulse lt 0.5
    let band_errors = band_errors + 1
  end
  echo "state_errors = $&band_errors"
end
.endc
.end
