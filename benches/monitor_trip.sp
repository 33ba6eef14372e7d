uvmon falling trip at the code that the FSM found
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
.endc
.end
