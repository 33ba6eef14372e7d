.subckt uvmon_decision inp inn out preset en pbias vdd vss

* TAIL
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four units for 10 uA
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* 60 um a side at 5 uA: its gates load the preamp's outputs, so the pair is half the last one, at the
* same current density and so the same tail headroom. Fingers share their diffusions in pairs, so
* each carries half a drain.
xinp1 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp2 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp3 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp4 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn1 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn2 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn3 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn4 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29

* MIRROR
* Short and small, because stage and diode are the stage's slow nodes.
xdiode1 diode diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 diode diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror1 stage diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror2 stage diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLAMP
* When the rail is good, stage stops a little below diode instead of falling to ground, so the timed
* decision starts near the balance. clampgate is two gate-source drops of a dense replica at 0.6 uA;
* the clamp devices, as wide as the mirror, pass current from diode to stage once stage falls that far.
xclampunit1 clampunit1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four units in series, 0.6 uA
xclampunit2 clampunit2 pbias clampunit1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampunit3 clampunit3 pbias clampunit2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampunit4 clampgate pbias clampunit3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampref clampgate clampgate clampfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; narrow, so clampgate sits high
xclampfoot clampfoot clampfoot vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half the diode
xclamp1 diode clampgate stage vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp2 diode clampgate stage vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN STAGE
* A second mirror compares stage with diode, so decide trips at the balance on every corner. The
* reference branch runs at half the diode's current and its PMOS mirror doubles it, so xload carries
* the diode's 5 uA, because decide swings furthest of the internal nodes. The gain device's source
* opens in preset.
xreference reference diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one diode finger, 2.5 uA
xsource reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload1 decide reference vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.2175 as=0.435 pd=1.79 ps=3.58  ; two fingers of xsource, 5 uA
xload2 decide reference vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xgain1 decide stage gainfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58  ; two diode fingers, so it trips at balance
xgain2 decide stage gainfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
xgainswitch gainfoot presetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; at w = 1 um its resistance cost 0.19 ns of delay at ss_hot

* OUTPUT
* The first inverter's threshold sits high, so a falling decide flips it early.
xoutn out decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp out decide vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutbp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HYSTERESIS
* 4/9 of a unit is steered onto the preamp output that holds the decided state. Referred to the
* tap it is 2 Ih/gm of the preamp pair, so the preamp's gain drops out of the hysteresis.
* Both switches are driven from full-swing inverters, because a switch on the gain stage's own
* output turned the current off part-way through a decision and read 2 mV less at ff_cold.
* The stack is four levels of two units and one of four, 2.25 unit lengths, which centres the
* hysteresis between 9 and 21 mV over the corners and the end codes.
xhysteresis1 hold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; first level, four units
xhysteresis2 hold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis3 hold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis4 hold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis5 hold2 pbias hold1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; two units a level below
xhysteresis6 hold2 pbias hold1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis7 hold3 pbias hold2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis8 hold3 pbias hold2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis9 hold4 pbias hold3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis10 hold4 pbias hold3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis11 steer pbias hold4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis12 steer pbias hold4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteergood inp out steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteerbad inn outb steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRESET
* preset joins stage to diode and opens the gain device's source, so xload holds decide at rail-good
* and the released stage starts from its balance. Pulling stage to ground instead also took diode
* down through the clamp, and stage then overtook diode on release, latching rail-bad near the trip.
* Preset has no pull-up of its own, so the blanking's pull-down wins over it and works against
* xload's 5 uA alone.
xpresetbn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset stage preset diode vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WAKE-UP BLANKING
* After en rises, the preamp's tail kicks the tap and its outputs take about 0.4 us to settle, which
* once gave a rail-good pulse on a low rail. A quarter unit charges the timer capacitor, and the
* gain stage is held at rail-bad until the capacitor crosses the inverter threshold.
xenablen enableb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenablep enableb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtimer1 timer1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four units in series
xtimer2 timer2 pbias timer1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtimer3 timer3 pbias timer2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtimer4 charge pbias timer3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcharge vss charge vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gate capacitor, about 0.4 us at tt
xreset charge enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblankn blank charge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblankp blank charge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xforce decide blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
