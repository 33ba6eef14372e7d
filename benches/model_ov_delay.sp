uvmon overvoltage delay against overdrive for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_inputs.spice
.save v(ov) v(uv) v(vdd) v(rail)

* STEP FROM 50 MV BELOW THE RISING TRIP AT CODE 16
* The delay runs from the middle of the rail's 1 ns edge to ov at half the supply, as in ov_delay.sp,
* but stops 200 ns after the edge as the undervoltage deck does.
* ov is read just before the edge, because a channel that starts flagged would time a later edge.
.control
alter ven_ov_level pwl = [ 0 1 1 1 ]
alter vcode4 dc = 1
alter vcode_ov4 dc = 1
let delay_start = @TRIP@ - 0.050
let delay_high = @TRIP@ + @OVERDRIVE@
let delay_middle = (delay_start + delay_high)/2
alter vrail pwl = [ 0 $&delay_start 200n $&delay_start 201n $&delay_high 0.4u $&delay_high ]
tran 0.1n 0.4u 0 0.25n
let delay_half = v(vdd)[0]/2
meas tran delay_before find v(ov) at=199n
if delay_before gt delay_half
  echo "Error: ov is high before the step"
end
meas tran delay_s trig v(rail) val=$&delay_middle rise=1 targ v(ov) val=$&delay_half rise=1
let delay_ns = delay_s*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
