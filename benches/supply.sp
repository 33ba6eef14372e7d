uvmon supply current in each state
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) i(vsupply)

* STATES AT CODE 16
* Rail good (1.0 V, 50 mV above the untrimmed trip) until 6 us, rail bad (0.90 V) until 12 us, then
* preset with the rail still bad. Each state is averaged over the last 3 us of its 6 us, and is
* checked at its end from uv.
.control
alter vcode4 dc = 1
alter vrail pwl = [ 0 1.0 6u 1.0 6.5u 0.90 18u 0.90 ]
alter vpreset_level pwl = [ 0 0 12u 0 12.001u 1 18u 1 ]
tran 10n 18u
meas tran good_a avg i(vsupply) from=3u to=6u
meas tran bad_a avg i(vsupply) from=9u to=12u
meas tran preset_a avg i(vsupply) from=15u to=18u
meas tran uv_good find v(uv) at=6u
meas tran uv_bad find v(uv) at=12u
meas tran uv_preset find v(uv) at=18u
let supply_half = v(vdd)[0]/2
let idd_good_ua = -good_a*1e6
let idd_bad_ua = -bad_a*1e6
let idd_preset_ua = -preset_a*1e6
echo "uv_good_v = $&uv_good"
echo "uv_bad_v = $&uv_bad"
echo "uv_preset_v = $&uv_preset"
echo "idd_good_ua = $&idd_good_ua"
echo "idd_bad_ua = $&idd_bad_ua"
echo "idd_preset_ua = $&idd_preset_ua"

* WORST STATE
* Printed only when each state was reached, so that a monitor stuck in one state gives no figure.
let supply_reached = (uv_good lt supply_half)*(uv_bad gt supply_half)*(uv_preset lt supply_half)
if supply_reached gt 0
  let idd_ua = idd_good_ua
  if idd_bad_ua gt idd_ua
    let idd_ua = idd_bad_ua
  end
  if idd_preset_ua gt idd_ua
    let idd_ua = idd_preset_ua
  end
  echo "idd_ua = $&idd_ua"
else
  echo "Error: supply: a state was not reached"
end
.endc
.end
