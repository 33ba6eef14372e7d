uvmon whole circuit with the trim FSM
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.save v(uv) v(vdd) v(rail) v(en) v(preset) v(done) v(range_error) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

* RAIL
* Held at 0.950 V while the FSM trims, then as the run's stage asks.
.control
alter vrail pwl = [ @RAIL_PWL@ ]
.endc

* CLOCK, RESET, ENABLE AND START
* en and start rise on the same edge, from one source.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
xdrive_en enable_source 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1

* TRIM FSM
abridge_in [clock_source reset_source enable_source uv] [clock_d reset_d start_d uv_d] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
afsm [clock_d reset_d start_d uv_d] [trim4_d trim3_d trim2_d trim1_d trim0_d preset_d done_d range_error_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["./uvmon_trim_cosim.vvp"]
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d preset_d done_d range_error_d]
+ [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic preset_logic done range_error] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
xdrive_trim0 trim0_logic 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_1
xdrive_trim1 trim1_logic 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_1
xdrive_trim2 trim2_logic 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_1
xdrive_trim3 trim3_logic 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_1
xdrive_trim4 trim4_logic 0 0 vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_1
xdrive_preset preset_logic 0 0 vdd_logic vdd_logic preset sky130_fd_sc_hd__buf_1
rdone done 0 1meg
rrange_error range_error 0 1meg

* RUN
.control
tran 5n @STOP@
let half = v(vdd)[0]/2
let code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd)
meas tran code_end find code at=@CHECK_TRIM@
meas tran done_end find v(done) at=@CHECK_TRIM@
meas tran range_error_end find v(range_error) at=@CHECK_TRIM@
meas tran uv_disabled find v(uv) at=0.9u
@CHECKS@
let code_found = floor(code_end + 0.5)
let done_found = 0
if done_end gt half
  let done_found = 1
end
let range_error_found = 0
if range_error_end gt half
  let range_error_found = 1
end
let uv_disabled_flag = 0
if uv_disabled gt half
  let uv_disabled_flag = 1
end
echo "fsm_code = $&code_found"
echo "fsm_done = $&done_found"
echo "fsm_range_error = $&range_error_found"
echo "uv_disabled = $&uv_disabled_flag"
@REPORT@
.endc
.end
