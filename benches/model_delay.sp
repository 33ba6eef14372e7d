uvmon delay against overdrive for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_inputs.spice
.save v(uv) v(vdd) v(rail)

* STEP FROM 50 MV ABOVE THE FALLING TRIP AT CODE 16
* The delay runs from the middle of the rail's 1 ns edge to uv at half the supply, as in the delay bench.
* The run stops 200 ns after the edge, some ten times the longest delay, where the delay bench runs to
* 1.2 us. The steps up to the stop are the same, so the delays are too, at a third of the time.
.control
alter vcode4 dc = 1
let delay_start = @TRIP@ + 0.050
let delay_low = @TRIP@ - @OVERDRIVE@
let delay_middle = (delay_start + delay_low)/2
alter vrail pwl = [ 0 $&delay_start 200n $&delay_start 201n $&delay_low 0.4u $&delay_low ]
tran 0.1n 0.4u 0 0.25n
let delay_half = v(vdd)[0]/2
meas tran delay_s trig v(rail) val=$&delay_middle fall=1 targ v(uv) val=$&delay_half rise=1
let delay_ns = delay_s*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
