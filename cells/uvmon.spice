.subckt uvmon rail vref ibias en en_ov trim0 trim1 trim2 trim3 trim4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4
+ preset preset_ov uv ov vdd vss
xdivider rail tap tap_ov trim0 trim1 trim2 trim3 trim4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4 vdd vss uvmon_divider
xbias ibias en en_ov pbias nbias pbias_ovp pbias_ovd ov_on vdd vss uvmon_bias

* UNDERVOLTAGE
xpreamp tap vref outp outn pbias nbias vdd vss uvmon_preamp
xdecision outp outn cmp preset en pbias vdd vss uvmon_decision
xbuffer cmp vdd uv vdd vss uvmon_buffer

* OVERVOLTAGE
* The preamp's inputs are swapped, so the decision stage's rail-bad state is a high rail.
xpreamp_ov vref tap_ov outp_ov outn_ov pbias_ovp nbias vdd vss uvmon_preamp
xdecision_ov outp_ov outn_ov cmp_ov preset_ov ov_on pbias_ovd vdd vss uvmon_decision
xbuffer_ov cmp_ov ov_on ov vdd vss uvmon_buffer
.ends
