* SUPPLIES
* The bench's own logic runs from vlogic, so that vsupply carries the macro's current alone.
vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

* REFERENCE AND BIAS
vreference vref_source 0 dc 0.6
rreference vref_source vref 1k
ibias ibias 0 dc 10u

* RAIL
* vrail is rewritten by the trip search; its first shape only makes the operating point.
vrail rail_source 0 pwl(0 1.0 1u 1.0)
rrail rail_source rail 1

* MONITOR
xdut rail vref ibias en trim0 trim1 trim2 trim3 trim4 preset uv vdd 0 uvmon

* OUTPUT LOAD
cuv uv 0 10f
xload uv 0 0 vdd_logic vdd_logic uv_load sky130_fd_sc_hd__inv_1
