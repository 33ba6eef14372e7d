uvmon supply current, enabled
.include fixture.spice
.include static_inputs.spice
.include ../cells/uvmon.spice
.save v(uv) i(vsupply)

* RAIL GOOD AT CODE 16
* The rail sits 50 mV above the untrimmed trip, so uv is 0 and the stage rests in its normal state.
.control
alter vcode4 dc = 1
alter vrail pwl = [ 0 1.0 1 1.0 ]
tran 10n 6u
meas tran supply_a avg i(vsupply) from=3u to=6u
meas tran uv_end find v(uv) at=6u
let idd_ua = -supply_a*1e6
echo "idd_ua = $&idd_ua"
echo "uv_at_rest_v = $&uv_end"
.endc
.end
