.subckt uvmon rail vref ibias en trim0 trim1 trim2 trim3 trim4 preset uv vdd vss
xdivider rail tap trim0 trim1 trim2 trim3 trim4 vdd vss uvmon_divider
xbias ibias en pbias nbias vdd vss uvmon_bias
xpreamp tap vref outp outn pbias nbias vdd vss uvmon_preamp
xdecision outp outn cmp preset en pbias vdd vss uvmon_decision
xbuffer cmp uv vdd vss uvmon_buffer
.ends
