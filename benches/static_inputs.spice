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

* OVERVOLTAGE CHANNEL
* Off unless a bench raises ven_ov_level, so the undervoltage rows read the monitor with it off. Its
* code bits stand on change sources as above.
ven_ov_level en_ov_level 0 dc 0 pwl(0 0 1 0)
vpreset_ov_level preset_ov_level 0 pwl(0 0 1 0)
vcode_ov0 code_ov0 change_ov0 dc 0
vcode_ov1 code_ov1 change_ov1 dc 0
vcode_ov2 code_ov2 change_ov2 dc 0
vcode_ov3 code_ov3 change_ov3 dc 0
vcode_ov4 code_ov4 change_ov4 dc 1
vchange_ov0 change_ov0 0 dc 0 pwl(0 0 1 0)
vchange_ov1 change_ov1 0 dc 0 pwl(0 0 1 0)
vchange_ov2 change_ov2 0 dc 0 pwl(0 0 1 0)
vchange_ov3 change_ov3 0 dc 0 pwl(0 0 1 0)
vchange_ov4 change_ov4 0 dc 0 pwl(0 0 1 0)
ben_ov en_ov_drive 0 v = v(vdd_logic)*v(en_ov_level)
bpreset_ov preset_ov_drive 0 v = v(vdd_logic)*v(preset_ov_level)
btrim_ov0 trim_ov0_drive 0 v = v(vdd_logic)*v(code_ov0)
btrim_ov1 trim_ov1_drive 0 v = v(vdd_logic)*v(code_ov1)
btrim_ov2 trim_ov2_drive 0 v = v(vdd_logic)*v(code_ov2)
btrim_ov3 trim_ov3_drive 0 v = v(vdd_logic)*v(code_ov3)
btrim_ov4 trim_ov4_drive 0 v = v(vdd_logic)*v(code_ov4)
xdrive_en_ov en_ov_drive 0 0 vdd_logic vdd_logic en_ov sky130_fd_sc_hd__buf_1
xdrive_preset_ov preset_ov_drive 0 0 vdd_logic vdd_logic preset_ov sky130_fd_sc_hd__buf_1
xdrive_trim_ov0 trim_ov0_drive 0 0 vdd_logic vdd_logic trim_ov0 sky130_fd_sc_hd__buf_1
xdrive_trim_ov1 trim_ov1_drive 0 0 vdd_logic vdd_logic trim_ov1 sky130_fd_sc_hd__buf_1
xdrive_trim_ov2 trim_ov2_drive 0 0 vdd_logic vdd_logic trim_ov2 sky130_fd_sc_hd__buf_1
xdrive_trim_ov3 trim_ov3_drive 0 0 vdd_logic vdd_logic trim_ov3 sky130_fd_sc_hd__buf_1
xdrive_trim_ov4 trim_ov4_drive 0 0 vdd_logic vdd_logic trim_ov4 sky130_fd_sc_hd__buf_1
