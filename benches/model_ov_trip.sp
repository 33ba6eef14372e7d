uvmon overvoltage trip for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_inputs.spice
.save v(ov) v(uv) v(vdd) v(rail)

.control
alter ven_ov_level pwl = [ 0 1 1 1 ]
alter vcode4 dc = 1
alter vcode_ov4 dc = @CODE4@
alter vcode_ov3 dc = @CODE3@
alter vcode_ov2 dc = @CODE2@
alter vcode_ov1 dc = @CODE1@
alter vcode_ov0 dc = @CODE0@
set trip_ov
let trip_edge = @EDGE@
let trip_lo = @LOW@
let trip_hi = @HIGH@
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = @RESOLUTION@
let trip_limit = 16
.endc
.include $ROOT/benches/trip_search.spice
.control
if trip_ok gt 0
  echo "trip_v = $&trip_v"
end
.endc
.end
