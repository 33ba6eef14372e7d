uvmon rising overvoltage threshold after trim
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_inputs.spice
.save v(ov) v(uv) v(vdd) v(rail)

* TRIM AT 27 C AND 1.8 V
.control
alter ven_ov_level pwl = [ 0 1 1 1 ]
option temp=27
alter vsupply dc = 1.8
alter vlogic dc = 1.8
set trim_ov
let trim_target = 1.05
let trim_preset = 0.2u
let trim_decide = 1.6u
.endc
.include $ROOT/benches/trim_search.spice

* RISING TRIP AT THE RUN'S SUPPLY AND TEMPERATURE
.control
option temp=$SIGNOFF_TEMP
alter vsupply dc = $SIGNOFF_VDD
alter vlogic dc = $SIGNOFF_VDD
set trip_ov
let trip_edge = 0
let trip_lo = 1.02
let trip_hi = 1.08
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include $ROOT/benches/trip_search.spice
.control
if trip_ok gt 0
  echo "ov_vth_rise_v = $&trip_v"
  echo "ov_code = $&trim_code"
  echo "ov_range_error = $&trim_range_error"
end
.endc
.end
