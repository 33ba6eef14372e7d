* DIGITAL INPUTS
* Each level is a 0/1 source scaled to the logic supply, so that alter vlogic moves them too.
ven_level en_level 0 dc 1 pwl(0 1 1 1)
vpreset_level preset_level 0 pwl(0 0 1 0)
* Each code bit stands on a change source, which is 0 except in the trim-change bench, so that alter
* dc still sets the code in a transient.
vcode0 code0 change0 dc 0
vcode1 code1 change1 dc 0
vcode2 code2 change2 dc 0
vcode3 code3 change3 dc 0
vcode4 code4 change4 dc 0
vchange0 change0 0 dc 0 pwl(0 0 1 0)
vchange1 change1 0 dc 0 pwl(0 0 1 0)
vchange2 change2 0 dc 0 pwl(0 0 1 0)
vchange3 change3 0 dc 0 pwl(0 0 1 0)
vchange4 change4 0 dc 0 pwl(0 0 1 0)
ben en_drive 0 v = v(vdd_logic)*v(en_level)
bpreset preset_drive 0 v = v(vdd_logic)*v(preset_level)
btrim0 trim0_drive 0 v = v(vdd_logic)*v(code0)
btrim1 trim1_drive 0 v = v(vdd_logic)*v(code1)
btrim2 trim2_drive 0 v = v(vdd_logic)*v(code2)
btrim3 trim3_drive 0 v = v(vdd_logic)*v(code3)
btrim4 trim4_drive 0 v = v(vdd_logic)*v(code4)
xdrive_en en_drive 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1
xdrive_preset preset_drive 0 0 vdd_logic vdd_logic preset sky130_fd_sc_hd__buf_1
xdrive_trim0 trim0_drive 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_1
xdrive_trim1 trim1_drive 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_1
xdrive_trim2 trim2_drive 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_1
xdrive_trim3 trim3_drive 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_1
xdrive_trim4 trim4_drive 0 0 vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_1
