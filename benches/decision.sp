uvmon decision stage, modes and hysteresis behind the preamp

* SUPPLIES
vsupply vdd 0 {vdd}
vdecision vdd_decision 0 {vdd}

* BIAS
.param ibias_a = 10u
ibias ibias 0 {ibias_a}
xbias ibias en 0 pbias nbias pbias_ovp pbias_ovd ov_on vdd 0 uvmon_bias

* CONTROLS
* Disabled until 1 us, then preset until 4 us with the tap below the reference.
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
vpreset preset_source 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
renable enable_source enable_gate 1k
rpreset preset_source preset_gate 1k
xenable enable_gate 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xpreset preset_gate 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1

* INPUTS
* A triangle of 1.5 mV/us at the tap, so the lag of a 20 ns decision is 0.03 mV.
vtap tap_source 0 pwl(0 0.585 5u 0.585 25u 0.615 45u 0.585)
rtap tap_source tap 30k  ; divider Thevenin resistance
vref ref_source 0 0.6
rref ref_source vref 1k

* CHAIN
xpreamp tap vref outp outn pbias nbias vdd 0 uvmon_preamp
xdecision outp outn cmp preset en pbias vdd_decision 0 uvmon_decision
xbuffer cmp vdd uv vdd 0 uvmon_buffer
cuv uv 0 10f
xload uv 0 0 vdd vdd uv_load sky130_fd_sc_hd__inv_1

* TAIL SATURATION
* Replicas of one tail unit on pbias: one copies the tail's own source-drain voltage, two sit well in
* saturation (0.4 and 0.6 V), and the line through those two is the saturated current at the tail's voltage.
etail tail_copy 0 xdecision.tail 0 1
vunit_tail unit_tail 0 {vdd}
vunit_low unit_low 0 {vdd}
vunit_high unit_high 0 {vdd}
vsat_low sat_low 0 {vdd-0.4}
vsat_high sat_high 0 {vdd-0.6}
xunit_tail tail_copy pbias unit_tail unit_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_low sat_low pbias unit_low unit_low sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_high sat_high pbias unit_high unit_high sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save v(vdd) v(uv) v(tap) v(vref) v(outp) v(outn) i(vdecision) v(xdecision.tail) i(vunit_tail) i(vunit_low) i(vunit_high)
tran 10n 45u
let half = v(vdd)[0]/2
let input = v(outp) - v(outn)
let tap_input = v(tap) - v(vref)

* MODES
meas tran uv_disabled_v find v(uv) at=0.9u
meas tran uv_preset_v find v(uv) at=3.9u
meas tran uv_released_v find v(uv) at=4.9u

* HYSTERESIS
meas tran tap_rise find tap_input when v(uv)=$&half fall=1 from=5u
meas tran tap_fall find tap_input when v(uv)=$&half rise=1 from=25u
meas tran input_rise find input when v(uv)=$&half fall=1 from=5u
meas tran input_fall find input when v(uv)=$&half rise=1 from=25u
let hys_tap_mv = (tap_rise - tap_fall)*1e3
let hys_input_mv = (input_rise - input_fall)*1e3

* TAIL AT THE BALANCE OF THE TAP
meas tran tail_v find v(xdecision.tail) at=15u
meas tran unit_tail_current find i(vunit_tail) at=15u
meas tran unit_low_current find i(vunit_low) at=15u
meas tran unit_high_current find i(vunit_high) at=15u
let vtail_v = v(vdd)[0] - tail_v
let saturated = unit_low_current + (vtail_v - 0.4)*(unit_high_current - unit_low_current)/0.2
let tail_sat = unit_tail_current/saturated

* CURRENT
meas tran decision_current avg i(vdecision) from=5u to=6u
let idec_ua = -decision_current*1e6
print uv_disabled_v uv_preset_v uv_released_v hys_tap_mv hys_input_mv idec_ua vtail_v tail_sat
.endc
.end
