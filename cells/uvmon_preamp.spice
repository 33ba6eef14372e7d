.subckt uvmon_preamp inp inn outp outn pbias nbias vdd vss

* TAIL
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; twelve units for 30 uA, so the outputs' pole sits above the decision stage's
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail9 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail10 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail11 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail12 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* Each half has its n-well on the tail, so the pair runs without body effect at a 0.6 V input.
* L is 0.16 um because 0.15 um has 40% more output conductance and 0.18 um costs another 50 mV of tail
* headroom at ss_cold. Fingers share their diffusions in pairs, so each carries half a drain.
xinp1 outn inp tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04  ; 75 um a side for 2.4 mV sigma
xinp2 outn inp tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04
xinp3 outn inp tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04
xinp4 outn inp tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04
xinn1 outp inn tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04
xinn2 outp inn tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04
xinn3 outp inn tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04
xinn4 outp inn tail tail sky130_fd_pr__pfet_01v8 w=18.75 l=0.16 ad=2.719 as=2.719 pd=19.04 ps=19.04

* LOADS
* L = 0.5 um halves the gate area on each output against L = 1 um, and W = 5 um keeps the common
* mode at 0.67 V at ss_cold, where the decision pair needs it.
xloadp1 outp outp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; carries the 2.5 uA that the bleed leaves
xloadp2 outp outp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadn1 outn outn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadn2 outn outn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* BLEED
* Five 2.5 uA fingers a side take five sixths of the side current past the load, which cuts
* the load's gm for the gain.
* The bleed sources sit on the floor node, so a starved side stops about 0.1 V below the
* common mode, where its bleed gives way, instead of falling to ground.
xbleedp1 outp nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2.5 uA a finger, low saturation voltage
xbleedp2 outp nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedp3 outp nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedp4 outp nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedp5 outp nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedn1 outn nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedn2 outn nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedn3 outn nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedn4 outn nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedn5 outn nbias floor vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FLOOR
* Three floor units a bleed finger, as in the bias cell's replica, so the floor tracks the output
* common mode a few thermal voltages below it over process and temperature.
xfloor1 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 25 uA at the replica's density
xfloor2 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor3 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor4 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor5 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor6 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor7 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor8 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor9 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor10 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor11 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor12 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor13 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor14 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor15 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor16 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor17 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor18 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor19 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor20 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor21 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor22 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor23 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor24 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor25 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor26 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor27 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor28 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor29 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor30 floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
