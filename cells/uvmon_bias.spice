.subckt uvmon_bias ibias en en_ov pbias nbias pbias_ovp pbias_ovd ov_on vdd vss

* ENABLE
xinverterp disable en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertern disable en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
xreference1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four units for the 10 uA
xreference2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpass pbias en ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a few mV at 10 uA

* BLEED REPLICA
* The nbias branch copies one preamp bleed finger stacked on an eighth of its floor diode, so nbias
* sets 2.5 uA a bleed finger at the preamp's floor voltage.
xmirror1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one unit
xreplica1 nbias nbias replica vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; bleed finger
xreplicafloor1 replica replica vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; an eighth of the preamp floor
xreplicafloor2 replica replica vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplicafloor3 replica replica vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OVERVOLTAGE CHANNEL
* ov_on is en and en_ov. The channel's preamp and decision stage hang on diodes of their own, fed
* from pbias through an NMOS mirror, so switching them on does not share their gate charge with
* the undervoltage pbias. A copy of the bleed replica feeding them directly ran out of headroom at
* ss_cold, 1.62 V, and left the diode 93 mV above pbias.
* The decision stage's diode runs 7.5 % below the preamp's density. The hysteresis is 2 Ih/gm of the
* preamp pair, and the overvoltage tap's lower ratio made it 9 % wider at the rail than the
* undervoltage one, 21.1 mV at code 0 at ss_hot.
xovnandp1 ov_off en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovnandp2 ov_off en_ov vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovnandn1 ov_off en ov_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovnandn2 ov_stack en_ov vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovonp ov_on ov_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovonn ov_on ov_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xovswitch ovsource ov_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a few mV at 2.5 uA
xovmirror ovgate pbias ovsource vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one unit, 2.5 uA
xovdiode ovgate ovgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; as the copies, because a half-width diode left pbias_ovp 10 mV low
xovpreamp pbias_ovp ovgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2.5 uA
xovpreampref pbias_ovp pbias_ovp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one unit, the density of pbias
xovdecision pbias_ovd ovgate vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98  ; 2.31 uA
xovdecisionref pbias_ovd pbias_ovd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one unit
xovpulldown ovgate ov_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovpullupp pbias_ovp ov_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovpullupd pbias_ovd ov_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISABLE
xpullup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp ibias disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; takes the bench current while off
xpulldown nbias disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cpbias pbias vss 20f
cnbias nbias vss 20f
cpbias_ovp pbias_ovp vss 20f
cpbias_ovd pbias_ovd vss 20f
.ends
