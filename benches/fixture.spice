* CONVERGENCE
* With the overvoltage channel off, the stacks of its decision stage float between devices that are all
* off. At ss and ff with 1.98 V and 125 C the operating point then needed true gmin stepping. 1 TOhm from
* every node to ground defines them and loads no node by more than 2 pA.
.option rshunt=1e12

* SUPPLIES
* The bench's own logic runs from vlogic, so that vsupply carries the macro's current alone. Both
* stand on vstep, which is 0 V except in the supply-step bench.
vsupply vdd supply_step dc {vdd}
vlogic vdd_logic supply_step dc {vdd}
vstep supply_step 0 dc 0 pwl(0 0 1 0)

* REFERENCE AND BIAS
vreference vref_source 0 dc 0.6
rreference vref_source vref 1k
.param ibias_a = 10u
ibias ibias 0 dc {ibias_a}

* RAIL
* vrail is rewritten by the trip search; its first shape only makes the operating point.
vrail rail_source 0 pwl(0 1.0 1u 1.0)
rrail rail_source rail 1

* MONITOR
xdut rail vref ibias en en_ov trim0 trim1 trim2 trim3 trim4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4
+ preset preset_ov uv ov vdd 0 uvmon

* OUTPUT LOADS
cuv uv 0 10f
xload uv 0 0 vdd_logic vdd_logic uv_load sky130_fd_sc_hd__inv_1
cov ov 0 10f
xload_ov ov 0 0 vdd_logic vdd_logic ov_load sky130_fd_sc_hd__inv_1
