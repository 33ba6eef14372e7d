uvmon trip for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_inputs.spice
.save v(uv) v(vdd) v(rail)

.control
alter vcode4 dc = @CODE4@
alter vcode3 dc = @CODE3@
alter vcode2 dc = @CODE2@
alter vcode1 dc = @CODE1@
alter vcode0 dc = @CODE0@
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
