uvmon decision stage, modes and hysteresis behind the preamp

* SUPPLIES
vsupply vdd 0 {vdd}
vdecision vdd_decision 0 {vdd}

* BIAS
ibias ibias 0 10u
xbias ibias en pbias nbias vdd 0 uvmon_bias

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
xbuffer cmp uv vdd 0 uvmon_buffer
cuv uv 0 10f
xload uv 0 0 vdd vdd uv_load sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(uv) v(tap) v(vref) v(outp) v(outn) i(vdecision)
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

* CURRENT
meas tran decision_current avg i(vdecision) from=5u to=6u
let idec_ua = -decision_current*1e6
print uv_disabled_v uv_preset_v uv_released_v hys_tap_mv hys_input_mv idec_ua
.endc
.end
