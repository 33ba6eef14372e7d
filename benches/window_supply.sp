uvmon supply current of the window in each state
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) v(ov) v(vdd) i(vsupply)

* STATES AT CODE 16, BOTH CHANNELS ON
* Rail inside the window (1.0 V) until 6 us, low (0.90 V) until 12 us, high (1.10 V) until 18 us,
* then both channels in preset with the rail low until 24 us and high until 30 us. Each state is
* averaged over the last 3 us of its 6 us and is checked at its end from uv and ov.
.control
alter vcode4 dc = 1
alter ven_ov_level pwl = [ 0 1 1 1 ]
alter vrail pwl = [ 0 1.0 6u 1.0 6.5u 0.90 12u 0.90 12.5u 1.10 18u 1.10 18.5u 0.90 24u 0.90 24.5u 1.10 30u 1.10 ]
alter vpreset_level pwl = [ 0 0 18u 0 18.001u 1 30u 1 ]
alter vpreset_ov_level pwl = [ 0 0 18u 0 18.001u 1 30u 1 ]
tran 10n 30u
let supply_ua = -i(vsupply)*1e6
meas tran inside_ua avg supply_ua from=3u to=6u
meas tran low_ua avg supply_ua from=9u to=12u
meas tran high_ua avg supply_ua from=15u to=18u
meas tran preset_low_ua avg supply_ua from=21u to=24u
meas tran preset_high_ua avg supply_ua from=27u to=30u
meas tran uv_inside find v(uv) at=6u
meas tran ov_inside find v(ov) at=6u
meas tran uv_low find v(uv) at=12u
meas tran ov_low find v(ov) at=12u
meas tran uv_high find v(uv) at=18u
meas tran ov_high find v(ov) at=18u
meas tran uv_preset_low find v(uv) at=24u
meas tran ov_preset_high find v(ov) at=30u
let half = v(vdd)[0]/2
echo "idd_inside_ua = $&inside_ua"
echo "idd_low_ua = $&low_ua"
echo "idd_high_ua = $&high_ua"
echo "idd_preset_low_ua = $&preset_low_ua"
echo "idd_preset_high_ua = $&preset_high_ua"

* WORST STATE
* Printed only when each state was reached, so that a monitor stuck in one state gives no figure.
let reached = (uv_inside lt half)*(ov_inside lt half)*(uv_low gt half)*(ov_low lt half)
let reached = reached*(uv_high lt half)*(ov_high gt half)*(uv_preset_low lt half)*(ov_preset_high lt half)
if reached gt 0
  let idd_ua = vecmax(inside_ua)
  if low_ua gt idd_ua
    let idd_ua = low_ua
  end
  if high_ua gt idd_ua
    let idd_ua = high_ua
  end
  if preset_low_ua gt idd_ua
    let idd_ua = preset_low_ua
  end
  if preset_high_ua gt idd_ua
    let idd_ua = preset_high_ua
  end
  echo "idd_ua = $&idd_ua"
else
  echo "Error: window supply: a state was not reached"
end
.endc
.end
