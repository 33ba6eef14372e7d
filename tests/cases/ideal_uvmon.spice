* Behavioural stand-in of the monitor with known trips and delay, for the tests of the benches' measurements.
* Falling trip: ideal_fall0 - ideal_step*code. Rising trip: falling trip + ideal_hys. Delay: ideal_tau*ln(2).
* Supply current: vdd/ideal_load and the 10 uA of the bias pin, ideal_bad_extra more while the state is
* rail-bad and ideal_preset_extra more while preset is high.
* Split of the delay: tap = 0.6 rail at once, outp - outn = rail - trip behind a pole of
* ideal_preamp_tau, cmp behind ideal_tau, and uv behind a further pole of ideal_buffer_tau.
* Supply steps: the trips move by ideal_supply_coeff times the supply's departure from vdd.
* Tail: the trips move by ideal_tail_coeff times the rail's lag behind itself through a pole of 100 ns.
* Preset: the state is forced to ideal_preset_state, rail-good (0) in the monitor.
* Wake-up: the state is held at ideal_wake_state (rail-bad, 1) for ideal_wake_us after en rises, and uv
* is pulled down by ideal_glitch (a share of the supply) from ideal_glitch_from_us to ideal_glitch_to_us
* after en rises.
.subckt uvmon rail vref ibias en trim0 trim1 trim2 trim3 trim4 preset uv vdd vss
.param ideal_fall0=0.994 ideal_step=0.0026 ideal_hys=0.015 ideal_tau=20n ideal_load=36k
.param ideal_wake_us=0 ideal_glitch=0 ideal_glitch_from_us=0.05 ideal_glitch_to_us=0.1
.param ideal_preamp_tau=1p ideal_buffer_tau=1p ideal_supply_coeff=0 ideal_preset_state=0
.param ideal_bad_extra=0 ideal_preset_extra=0 ideal_wake_state=1 ideal_tail_coeff=0
rload rail vss 47.5k
rsupply vdd vss {ideal_load}
bstates vdd vss i = (v(state) > 0.5 ? ideal_bad_extra : 0) + (v(preset) > 0.9 ? ideal_preset_extra : 0)
rbias vdd ibias 10k
bcode code vss v = (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0) + (v(trim3) > 0.9 ? 8 : 0) + (v(trim4) > 0.9 ? 16 : 0)
rlag rail lag 1k
clag lag vss 100p
bthreshold threshold vss v = ideal_fall0 - ideal_step*v(code) + (v(state) > 0.5 ? ideal_hys : 0) + ideal_supply_coeff*(v(vdd) - vdd) + ideal_tail_coeff*(v(lag) - v(rail))
btap tap vss v = 0.6*v(rail)
bpreamp preamp_drive vss v = v(rail) - v(threshold)
rpreamp preamp_drive preamp 1k
cpreamp preamp vss {ideal_preamp_tau/1k}
boutp outp vss v = 0.6 + v(preamp)/2
boutn outn vss v = 0.6 - v(preamp)/2
csince since vss 1p
bsince vss since i = v(en) > 0.9 ? 1u*(1 - v(since)/100) : -1m*v(since)
btarget target vss v = v(en) < 0.9 ? 1 : (v(since) < ideal_wake_us ? ideal_wake_state : (v(preset) > 0.9 ? ideal_preset_state : (v(preamp) < 0 ? 1 : 0)))
rstate target state 1k
cstate state vss {ideal_tau/1k}
bglitch glitch vss v = v(en) > 0.9 && v(since) > ideal_glitch_from_us && v(since) < ideal_glitch_to_us ? ideal_glitch : 0
bcmp cmp vss v = v(vdd)*(v(state) - v(glitch))
rbuffer cmp buffered 1k
cbuffer buffered vss {ideal_buffer_tau/1k}
buv uv vss v = v(buffered)
.ends
