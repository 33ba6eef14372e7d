* Behavioural stand-ins of the five blocks with known ratio, tap time constant, gain, pole and hysteresis,
* for the tests of the block benches' measurements.
* Divider: tap = rail*(ideal_ratio0 + ideal_ratio_step*code), ideal_tap_share of it at once and the
* rest behind a pole of ideal_tap_tau. The overvoltage tap follows its own code in the same way, with
* ideal_ov_ratio0, ideal_ov_ratio_step, ideal_ov_tap_share and ideal_ov_tap_tau.
* Bias: ov_on is en and en_ov, and pbias_ovp and pbias_ovd copy pbias while it is high and sit at vdd
* otherwise.
* Preamp: outp - outn = ideal_gain*(inp - inn) behind a pole of ideal_pole, 40 fF on inp.
* Decision: out = 1 below -ideal_hys_input/2 at its input, 0 above +ideal_hys_input/2.
* Preamp and decision tails: ideal_preamp_tail_drop and ideal_decision_tail_drop below vdd.
* Buffer: out = in while en is high, 0 otherwise.

.subckt uvmon_divider rail tap tap_ov trim0 trim1 trim2 trim3 trim4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4 vdd vss
.param ideal_ratio0=0.6 ideal_ratio_step=0.0017 ideal_tap_tau=2n ideal_tap_share=0
.param ideal_ov_ratio0=0.55 ideal_ov_ratio_step=0.0014 ideal_ov_tap_tau=3n ideal_ov_tap_share=0
rload rail vss 47.5k
bcode code vss v = (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0) + (v(trim3) > 0.9 ? 8 : 0) + (v(trim4) > 0.9 ? 16 : 0)
bdrive drive vss v = v(rail)*(ideal_ratio0 + ideal_ratio_step*v(code))
rtap drive slow 1k
ctap slow vss {ideal_tap_tau/1k}
btap tap vss v = ideal_tap_share*v(drive) + (1 - ideal_tap_share)*v(slow)
rfine0 tap fine0 1
rfine16 tap fine16 1
rfine31 tap fine31 1
bcode_ov code_ov vss v = (v(trim_ov0) > 0.9 ? 1 : 0) + (v(trim_ov1) > 0.9 ? 2 : 0) + (v(trim_ov2) > 0.9 ? 4 : 0) + (v(trim_ov3) > 0.9 ? 8 : 0) + (v(trim_ov4) > 0.9 ? 16 : 0)
bdrive_ov drive_ov vss v = v(rail)*(ideal_ov_ratio0 + ideal_ov_ratio_step*v(code_ov))
rtap_ov drive_ov slow_ov 1k
ctap_ov slow_ov vss {ideal_ov_tap_tau/1k}
btap_ov tap_ov vss v = ideal_ov_tap_share*v(drive_ov) + (1 - ideal_ov_tap_share)*v(slow_ov)
.ends

.subckt uvmon_bias ibias en en_ov pbias nbias pbias_ovp pbias_ovd ov_on vdd vss
.param ideal_wake=50n
rbias vdd ibias 10k
bdrive drive vss v = v(en) > 0.9 ? 1 : 0
rready drive ready 1k
cready ready vss {ideal_wake/1k}
bpbias pbias vss v = v(vdd) - 0.8*v(ready)
bnbias nbias vss v = 1.2*v(ready)
bov_on ov_on vss v = v(en) > 0.9 && v(en_ov) > 0.9 ? v(vdd) : 0
bpbias_ovp pbias_ovp vss v = v(ov_on) > 0.9 ? v(pbias) : v(vdd)
bpbias_ovd pbias_ovd vss v = v(ov_on) > 0.9 ? v(pbias) : v(vdd)
.ends

.subckt uvmon_preamp inp inn outp outn pbias nbias vdd vss
.param ideal_gain=2 ideal_pole=1.5n ideal_preamp_tail_drop=0.55
cinput inp vss 40f
bdiff diff vss v = ideal_gain*(v(inp) - v(inn))
rpole diff pole 1k
cpole pole vss {ideal_pole/1k}
boutp outp vss v = 0.5*v(nbias) + v(pole)/2
boutn outn vss v = 0.5*v(nbias) - v(pole)/2
btail tail vss v = v(vdd) - ideal_preamp_tail_drop
bfloor floor vss v = 0.5*v(nbias) - 0.1
.ends

.subckt uvmon_decision inp inn out preset en pbias vdd vss
.param ideal_hys_input=0.016 ideal_delay=5n ideal_decision_tail_drop=0.55
btail tail vss v = v(vdd) - ideal_decision_tail_drop
bthreshold threshold vss v = v(state) > 0.5 ? ideal_hys_input/2 : -ideal_hys_input/2
btarget target vss v = v(en) < 0.9 ? 1 : (v(preset) > 0.9 ? 0 : (v(inp) - v(inn) < v(threshold) ? 1 : 0))
rstate target state 1k
cstate state vss {ideal_delay/1k}
bout out vss v = v(vdd)*v(state)
.ends

.subckt uvmon_buffer in en out vdd vss
bout out vss v = v(en) > 0.9 ? v(in) : 0
.ends
