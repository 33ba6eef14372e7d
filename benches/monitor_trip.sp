uvmon trips at the codes that the FSM found
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_inputs.spice
.save v(uv) v(ov) v(vdd) v(rail)

* FALLING TRIP OF THE UNDERVOLTAGE CHANNEL
.control
alter vcode4 dc = @CODE4@
alter vcode3 dc = @CODE3@
alter vcode2 dc = @CODE2@
alter vcode1 dc = @CODE1@
alter vcode0 dc = @CODE0@
alter vcode_ov4 dc = @OV_CODE4@
alter vcode_ov3 dc = @OV_CODE3@
alter vcode_ov2 dc = @OV_CODE2@
alter vcode_ov1 dc = @OV_CODE1@
alter vcode_ov0 dc = @OV_CODE0@
alter ven_ov_level pwl = [ 0 1 1 1 ]
let trip_edge = 1
let trip_lo = 0.90
let trip_hi = 1.00
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include $ROOT/benches/trip_search.spice
.control
if trip_ok gt 0
  echo "vth_fall_v = $&trip_v"
end
set trip_ov
let trip_edge = 0
let trip_lo = 1.00
let trip_hi = 1.10
.endc

* RISING TRIP OF THE OVERVOLTAGE CHANNEL
.include $ROOT/benches/trip_search.spice
.control
if trip_ok gt 0
  echo "ov_vth_rise_v = $&trip_v"
end
.endc
.end
