preamp and bias mirror, gain, pole, step delays and wake-up

* CONVERGENCE
* As in the fixture: the bias cell's overvoltage branch floats while it is off.
.option rshunt=1e12

* SUPPLIES
vsupply vdd 0 {vdd}
vpreamp vdd_preamp 0 {vdd}
vbias vdd_bias 0 {vdd}

* BIAS
.param ibias_a = 10u
ibias ibias 0 {ibias_a}
venable enable_source 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
renable enable_source enable_gate 1k
xenable enable_gate 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias ibias en 0 pbias nbias pbias_ovp pbias_ovd ov_on vdd_bias 0 uvmon_bias

* INPUTS
* The tap steps from +32 mV to -6.3 mV, then from +90 mV (a 1.10 V rail) to -6.3 mV.
vtap tap_source 0 dc 0.6 ac 1 pwl(0 0.632 3000n 0.632 3001n 0.5937 3300n 0.5937 3301n 0.69 3600n 0.69 3601n 0.5937)
rtap tap_source inp 30k  ; divider Thevenin resistance
vref ref_source 0 0.6
rref ref_source inn 1k

* PREAMP
xpreamp inp inn outp outn pbias nbias vdd_preamp 0 uvmon_preamp

* TAIL SATURATION
* Replicas of one tail unit on pbias: one copies the tail's own source-drain voltage, two sit well in
* saturation (0.4 and 0.6 V), and the line through those two is the saturated current at the tail's voltage.
etail tail_copy 0 xpreamp.tail 0 1
vunit_tail unit_tail 0 {vdd}
vunit_low unit_low 0 {vdd}
vunit_high unit_high 0 {vdd}
vsat_low sat_low 0 {vdd-0.4}
vsat_high sat_high 0 {vdd-0.6}
xunit_tail tail_copy pbias unit_tail unit_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_low sat_low pbias unit_low unit_low sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_high sat_high pbias unit_high unit_high sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NEXT STAGES
* The decision stage is held in preset, so its hysteresis current stays on outp and its steering
* cannot close a loop around the preamp in the AC and step measurements.
xdecision outp outn cmp vdd en pbias vdd 0 uvmon_decision
xbuffer cmp vdd uv vdd 0 uvmon_buffer
cuv uv 0 10f
xload uv 0 0 vdd vdd uv_load sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(pbias) v(nbias) v(xpreamp.tail) v(xpreamp.floor) i(vpreamp) i(vbias) i(vtap) i(vunit_tail) i(vunit_low) i(vunit_high)

* OPERATING POINT
op
let common = (v(outp)+v(outn))/2
let preamp_current = -i(vpreamp)*1e6
let bias_current = -i(vbias)*1e6
let tail_voltage = v(vdd) - v(xpreamp.tail)
let floor_voltage = v(xpreamp.floor)
let offset_out = v(outp) - v(outn)
echo "vcm_out_v = $&common"
echo "ipre_ua = $&preamp_current"
echo "vtail_v = $&tail_voltage"
echo "vfloor_v = $&floor_voltage"
echo "ivdd_bias_ua = $&bias_current"
echo "pbias_v = $&v(pbias)"
echo "nbias_v = $&v(nbias)"
let unit_tail_current = -i(vunit_tail)
let unit_low_current = -i(vunit_low)
let unit_high_current = -i(vunit_high)
let saturated = unit_low_current + (tail_voltage - 0.4)*(unit_high_current - unit_low_current)/0.2
let tail_saturation = unit_tail_current/saturated
echo "tail_sat = $&tail_saturation"

* GAIN, POLE AND INPUT CAPACITANCE
ac dec 20 1k 10g
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac a1 find gain at=1k > /dev/null
echo "a1 = $&a1"
let corner_gain = a1/sqrt(2)
meas ac pole_frequency when gain=$&corner_gain fall=1 > /dev/null
let pole = 1e9/(2*pi*pole_frequency)
echo "tpole_ns = $&pole"
let input_capacitance = imag(-i(vtap)/v(inp))/(2*pi*frequency)*1e15
meas ac cin_ff find input_capacitance at=1meg > /dev/null
echo "cin_ff = $&cin_ff"
let offset = -op1.offset_out/a1*1e3
echo "vos_mv = $&offset"

* WAKE-UP AND STEPS
tran 0.1n 3800n
let diff = v(outp) - v(outn) - op1.offset_out
let tap = v(inp) - v(inn)
meas tran pbias_off_v find v(pbias) at=90n > /dev/null
meas tran nbias_off_v find v(nbias) at=90n > /dev/null
echo "pbias_off_v = $&pbias_off_v"
echo "nbias_off_v = $&nbias_off_v"
meas tran preamp_off find i(vpreamp) at=90n > /dev/null
meas tran bias_off find i(vbias) at=90n > /dev/null
let off_current = -(preamp_off + bias_off)*1e6
echo "ioff_ua = $&off_current"

meas tran pbias_final find v(pbias) at=2900n > /dev/null
meas tran nbias_final find v(nbias) at=2900n > /dev/null
meas tran outp_final find v(outp) at=2900n > /dev/null
let pbias_error = abs(v(pbias) - pbias_final)
let nbias_error = abs(v(nbias) - nbias_final)
let outp_error = abs(v(outp) - outp_final)
meas tran pbias_settled when pbias_error=1m cross=last to=2900n > /dev/null
meas tran nbias_settled when nbias_error=1m cross=last to=2900n > /dev/null
meas tran outp_settled when outp_error=1m cross=last to=2900n > /dev/null
let settle_pbias = (pbias_settled - 100.5n)*1e9
let settle_nbias = (nbias_settled - 100.5n)*1e9
let settle_out = (outp_settled - 100.5n)*1e9
echo "settle_pbias_ns = $&settle_pbias"
echo "settle_nbias_ns = $&settle_nbias"
echo "settle_out_ns = $&settle_out"

meas tran vdiff_start_v find diff at=2999n > /dev/null
echo "vdiff_start_v = $&vdiff_start_v"
meas tran tap_cross when tap=0 cross=1 from=3000n > /dev/null
meas tran out_cross when diff=0 cross=1 from=3000n > /dev/null
let step = (out_cross - tap_cross)*1e9
let step_source = (out_cross - 3000.5n)*1e9
echo "tstep_ns = $&step"
echo "tstep_source_ns = $&step_source"
meas tran vdiff_end_v find diff at=3299n > /dev/null
echo "vdiff_end_v = $&vdiff_end_v"

meas tran vdiff_high_v find diff at=3599n > /dev/null
meas tran vfloor_high_v find v(outn) at=3599n > /dev/null
echo "vdiff_high_v = $&vdiff_high_v"
echo "vfloor_high_v = $&vfloor_high_v"
meas tran tap_cross_high when tap=0 cross=1 from=3600n > /dev/null
meas tran out_cross_high when diff=0 cross=1 from=3600n > /dev/null
let step_high = (out_cross_high - tap_cross_high)*1e9
let step_high_source = (out_cross_high - 3600.5n)*1e9
echo "tstep_high_ns = $&step_high"
echo "tstep_high_source_ns = $&step_high_source"
.endc
.end
