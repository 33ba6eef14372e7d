uvmon whole circuit with the trim FSM
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/uvmon.spice
.include $ROOT/benches/fixture.spice
.save v(uv) v(ov) v(vdd) v(rail) v(en) v(en_ov) v(preset) v(preset_ov) v(done) v(range_error) v(range_error_ov)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_ov0) v(trim_ov1) v(trim_ov2) v(trim_ov3) v(trim_ov4)

* RAIL
* 0.950 V while the FSM trims the undervoltage channel, 1.050 V while it trims the overvoltage one,
* then inside the window (1.0 V), 10 mV below the lowest falling trip that the trim allows, inside,
* 10 mV above the highest rising trip that it allows, and inside again.
.control
alter vrail pwl = [ 0 0.95 17u 0.95 17.1u 1.05 33.6u 1.05 33.7u 1.0 35.5u 1.0 35.501u 0.94 37u 0.94 37.001u 1.0 39u 1.0 39.001u 1.06 40.5u 1.06 40.501u 1.0 43u 1.0 ]
.endc

* CLOCK, RESET, ENABLES AND STARTS
* en and start rise on the same edge from one source, en_ov and start_ov from another.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
venable_ov enable_ov_source 0 pwl(0 0 17.5u 0 17.501u {vdd})
xdrive_en enable_source 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1
xdrive_en_ov enable_ov_source 0 0 vdd_logic vdd_logic en_ov sky130_fd_sc_hd__buf_1

* TRIM FSM
abridge_in [clock_source reset_source enable_source enable_ov_source uv ov]
+ [clock_d reset_d start_d start_ov_d uv_d ov_d] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
afsm [clock_d reset_d start_d start_ov_d uv_d ov_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d trim_ov4_d trim_ov3_d trim_ov2_d trim_ov1_d trim_ov0_d
+ preset_d preset_ov_d done_d range_error_d range_error_ov_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["./uvmon_trim_cosim.vvp"]
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d trim_ov4_d trim_ov3_d trim_ov2_d trim_ov1_d trim_ov0_d
+ preset_d preset_ov_d done_d range_error_d range_error_ov_d]
+ [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic trim_ov4_logic trim_ov3_logic trim_ov2_logic
+ trim_ov1_logic trim_ov0_logic preset_logic preset_ov_logic done range_error range_error_ov] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
xdrive_trim0 trim0_logic 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_1
xdrive_trim1 trim1_logic 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_1
xdrive_trim2 trim2_logic 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_1
xdrive_trim3 trim3_logic 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_1
xdrive_trim4 trim4_logic 0 0 vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_1
xdrive_trim_ov0 trim_ov0_logic 0 0 vdd_logic vdd_logic trim_ov0 sky130_fd_sc_hd__buf_1
xdrive_trim_ov1 trim_ov1_logic 0 0 vdd_logic vdd_logic trim_ov1 sky130_fd_sc_hd__buf_1
xdrive_trim_ov2 trim_ov2_logic 0 0 vdd_logic vdd_logic trim_ov2 sky130_fd_sc_hd__buf_1
xdrive_trim_ov3 trim_ov3_logic 0 0 vdd_logic vdd_logic trim_ov3 sky130_fd_sc_hd__buf_1
xdrive_trim_ov4 trim_ov4_logic 0 0 vdd_logic vdd_logic trim_ov4 sky130_fd_sc_hd__buf_1
xdrive_preset preset_logic 0 0 vdd_logic vdd_logic preset sky130_fd_sc_hd__buf_1
xdrive_preset_ov preset_ov_logic 0 0 vdd_logic vdd_logic preset_ov sky130_fd_sc_hd__buf_1
rdone done 0 1meg
rrange_error range_error 0 1meg
rrange_error_ov range_error_ov 0 1meg

* RUN
* Each check reads a logic level as 1 above half the supply.
.control
tran 20n 42.2u
let half = v(vdd)[0]/2
let code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd)
let ov_code = (16*v(trim_ov4) + 8*v(trim_ov3) + 4*v(trim_ov2) + 2*v(trim_ov1) + v(trim_ov0))/v(vdd)
meas tran uv_disabled_v find v(uv) at=0.9u
meas tran code_uv_v find code at=16.9u
meas tran done_uv_v find v(done) at=16.9u
meas tran range_error_uv_v find v(range_error) at=16.9u
meas tran ov_disabled_v find v(ov) at=17.45u
meas tran code_after_v find code at=33.5u
meas tran ov_code_v find ov_code at=33.5u
meas tran done_ov_v find v(done) at=33.5u
meas tran range_error_ov_v find v(range_error_ov) at=33.5u
meas tran uv_inside_v find v(uv) at=35.4u
meas tran ov_inside_v find v(ov) at=35.4u
meas tran uv_low_v find v(uv) at=36.9u
meas tran ov_low_v find v(ov) at=36.9u
meas tran uv_back_v find v(uv) at=38.9u
meas tran ov_back_v find v(ov) at=38.9u
meas tran uv_high_v find v(uv) at=40.4u
meas tran ov_high_v find v(ov) at=40.4u
meas tran uv_released_v find v(uv) at=42.1u
meas tran ov_released_v find v(ov) at=42.1u
let fsm_code = floor(code_uv_v + 0.5)
let fsm_code_after = floor(code_after_v + 0.5)
let fsm_ov_code = floor(ov_code_v + 0.5)
echo "fsm_code = $&fsm_code"
echo "fsm_code_after = $&fsm_code_after"
echo "fsm_ov_code = $&fsm_ov_code"
let level = (done_uv_v gt half)
echo "fsm_done = $&level"
let level = (range_error_uv_v gt half)
echo "fsm_range_error = $&level"
let level = (done_ov_v gt half)
echo "fsm_ov_done = $&level"
let level = (range_error_ov_v gt half)
echo "fsm_ov_range_error = $&level"
let level = (uv_disabled_v gt half)
echo "uv_disabled = $&level"
let level = (ov_disabled_v gt half)
echo "ov_disabled = $&level"
let level = (uv_inside_v gt half)
echo "uv_inside = $&level"
let level = (ov_inside_v gt half)
echo "ov_inside = $&level"
let level = (uv_low_v gt half)
echo "uv_low = $&level"
let level = (ov_low_v gt half)
echo "ov_low = $&level"
let level = (uv_back_v gt half)
echo "uv_back = $&level"
let level = (ov_back_v gt half)
echo "ov_back = $&level"
let level = (uv_high_v gt half)
echo "uv_high = $&level"
let level = (ov_high_v gt half)
echo "ov_high = $&level"
let level = (uv_released_v gt half)
echo "uv_released = $&level"
let level = (ov_released_v gt half)
echo "ov_released = $&level"
wrdata monitor_wave.txt v(rail) v(uv) v(ov) v(preset) v(preset_ov) v(en) v(en_ov) code ov_code
.endc
.end
