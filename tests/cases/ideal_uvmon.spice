* Behavioural stand-in of the monitor with known trips and delay, for the tests of the benches' measurements.
* Falling trip: ideal_fall0 - ideal_step*code. Rising trip: falling trip + ideal_hys. Delay: ideal_tau*ln(2).
* Supply current: vdd/ideal_load and the 10 uA of the bias pin, ideal_bad_extra more while the state is
* rail-bad and ideal_preset_extra more while preset is high, and ideal_rail_slope (A/V) times the rail's
* departure from 1 V.
* Split of the delay: tap = 0.6 rail at once, outp - outn = rail - trip behind a pole of
* ideal_preamp_tau, cmp behind ideal_tau, and uv behind a further pole of ideal_buffer_tau.
* Supply steps: the trips move by ideal_supply_coeff times the supply's departure from vdd.
* Tail: the trips move by ideal_tail_coeff times the rail's lag behind itself through a pole of 100 ns.
* Preset: the state is forced to ideal_preset_state, rail-good (0) in the monitor.
* Wake-up: the state is held at ideal_wake_state (rail-bad, 1) for ideal_wake_us after en rises, and uv
* is pulled down by ideal_glitch (a share of the supply) from ideal_glitch_from_us to ideal_glitch_to_us
* after en rises.
* Overvoltage channel, on while en and en_ov are high: rising trip ideal_ov_rise0 - ideal_ov_step*code_ov,
* falling trip that less ideal_ov_hys, both moved by ideal_ov_supply_coeff times the supply's departure
* from vdd. ov crosses half the supply ideal_ov_tau*ln(2) after the rail crosses a trip, with a sharp
* edge. While the channel is off ov sits at ideal_ov_off_level (a share of the supply, 0).
* After it turns on the state is held at ideal_ov_wake_state (over, 1) for ideal_ov_wake_us, and ov is
* pulled down by ideal_ov_glitch from ideal_ov_glitch_from_us to ideal_ov_glitch_to_us. preset_ov forces
* the state to ideal_ov_preset_state (0). The channel draws vdd/ideal_ov_load while it is on,
* ideal_ov_bad_extra more while its state is over and ideal_ov_preset_extra more while preset_ov is high.
* Kick: the undervoltage trips rise by ideal_ov_kick for ideal_ov_kick_us after the channel turns on.
.subckt uvmon rail vref ibias en en_ov trim0 trim1 trim2 trim3 trim4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4
+ preset preset_ov uv ov vdd vss
.param ideal_fall0=0.994 ideal_step=0.0026 ideal_hys=0.015 ideal_tau=20n ideal_load=36k
.param ideal_wake_us=0 ideal_glitch=0 ideal_glitch_from_us=0.05 ideal_glitch_to_us=0.1
.param ideal_preamp_tau=1p ideal_buffer_tau=1p ideal_supply_coeff=0 ideal_preset_state=0
.param ideal_bad_extra=0 ideal_preset_extra=0 ideal_wake_state=1 ideal_tail_coeff=0 ideal_rail_slope=0
.param ideal_ov_rise0=1.0896 ideal_ov_step=0.0026 ideal_ov_hys=0.015 ideal_ov_tau=30n ideal_ov_supply_coeff=0
.param ideal_ov_wake_us=0.4 ideal_ov_wake_state=1 ideal_ov_preset_state=0 ideal_ov_off_level=0
.param ideal_ov_glitch=0 ideal_ov_glitch_from_us=0.05 ideal_ov_glitch_to_us=0.1
.param ideal_ov_load=120k ideal_ov_bad_extra=0 ideal_ov_preset_extra=0 ideal_ov_kick=0 ideal_ov_kick_us=0.1

* UNDERVOLTAGE
rload rail vss 47.5k
rsupply vdd vss {ideal_load}
bstates vdd vss i = (v(state) > 0.5 ? ideal_bad_extra : 0) + (v(preset) > 0.9 ? ideal_preset_extra : 0) + ideal_rail_slope*(v(rail) - 1)
rbias vdd ibias 10k
bcode code vss v = (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0) + (v(trim3) > 0.9 ? 8 : 0) + (v(trim4) > 0.9 ? 16 : 0)
rlag rail lag 1k
clag lag vss 100p
bkick kick vss v = v(on) > 0.5 && v(since_ov) < ideal_ov_kick_us ? ideal_ov_kick : 0
bthreshold threshold vss v = ideal_fall0 - ideal_step*v(code) + (v(state) > 0.5 ? ideal_hys : 0) + ideal_supply_coeff*(v(vdd) - vdd) + ideal_tail_coeff*(v(lag) - v(rail)) + v(kick)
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

* OVERVOLTAGE
* The timer since_ov counts microseconds as volts, as since does for en.
bon on vss v = v(en) > 0.9 && v(en_ov) > 0.9 ? 1 : 0
bsupply_ov vdd vss i = v(on) > 0.5 ? v(vdd)/ideal_ov_load + (v(state_ov) > 0.5 ? ideal_ov_bad_extra : 0) + (v(preset_ov) > 0.9 ? ideal_ov_preset_extra : 0) : 0
bcode_ov code_ov vss v = (v(trim_ov0) > 0.9 ? 1 : 0) + (v(trim_ov1) > 0.9 ? 2 : 0) + (v(trim_ov2) > 0.9 ? 4 : 0) + (v(trim_ov3) > 0.9 ? 8 : 0) + (v(trim_ov4) > 0.9 ? 16 : 0)
bthreshold_ov threshold_ov vss v = ideal_ov_rise0 - ideal_ov_step*v(code_ov) - (v(state_ov) > 0.5 ? ideal_ov_hys : 0) + ideal_ov_supply_coeff*(v(vdd) - vdd)
csince_ov since_ov vss 1p
bsince_ov vss since_ov i = v(on) > 0.5 ? 1u*(1 - v(since_ov)/100) : -1m*v(since_ov)
btarget_ov target_ov vss v = v(on) < 0.5 ? 0 : (v(since_ov) < ideal_ov_wake_us ? ideal_ov_wake_state : (v(preset_ov) > 0.9 ? ideal_ov_preset_state : (v(rail) > v(threshold_ov) ? 1 : 0)))
rstate_ov target_ov state_ov 1k
cstate_ov state_ov vss {ideal_ov_tau/1k}
bglitch_ov glitch_ov vss v = v(on) > 0.5 && v(since_ov) > ideal_ov_glitch_from_us && v(since_ov) < ideal_ov_glitch_to_us ? ideal_ov_glitch : 0
bov ov vss v = v(vdd)*(v(on) > 0.5 ? 0.5 + 0.5*tanh(50*(v(state_ov) - 0.5)) - v(glitch_ov) : ideal_ov_off_level)
.ends
