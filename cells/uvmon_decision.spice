.subckt uvmon_decision inp inn out preset en pbias vdd vss

* TAIL
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; eight units for 20 uA
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* 120 um a side keeps Vsg low enough for about 0.12 V of tail headroom at ss_cold, where the preamp's
* outputs sit at 0.68 V. Fingers share their diffusions in pairs, so each carries half a drain.
xinp1 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp2 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp3 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp4 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp5 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp6 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp7 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinp8 stage inp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn1 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn2 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn3 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn4 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn5 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn6 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn7 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29
xinn8 diode inn tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=2.175 pd=15.29 ps=15.29

* MIRROR
* The stage node is the only slow node, so the mirror stays short and small.
xdiode1 diode diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 diode diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror1 stage diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror2 stage diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GAIN STAGE
xload decide pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one unit
xgain decide stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the mirror's density, so it trips at balance

* OUTPUT
xoutn out decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp out decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutbn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutbp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HYSTERESIS
* A third of a unit is steered onto the preamp output that holds the decided state. Referred to the
* tap it is 2 Ih/gm of the preamp pair, so the preamp's gain drops out of the hysteresis.
* Both switches are driven from full-swing inverters, because a switch on the gain stage's own
* output turned the current off part-way through a decision and read 2 mV less at ff_cold.
xhysteresis1 hold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; three units in series
xhysteresis2 hold2 pbias hold1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhysteresis3 steer pbias hold2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteergood inp out steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteerbad inn outb steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRESET
xpreset stage preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sinks the whole tail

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
