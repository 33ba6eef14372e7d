* TRIM SEARCH
* The trim FSM's successive approximation in ngspice's control language, for benches that trim
* without the logic. The rail is held at trim_target. Each trial starts from an operating point
* with preset held, releases it after trim_preset and reads uv trim_decide later, which is when
* the FSM reads its synchroniser's output (16 of the 18 decision cycles at 10 MHz).
* With the shell variable trim_ov set (it stays set until unset), it trims the overvoltage channel as the FSM does: the trial
* code runs inverted (k = 31 - code), preset_ov is pulsed and a bit is kept on ov, so the search ends
* on the lowest code whose rising trip is at or below trim_target.
* Set before: trim_target, trim_preset, trim_decide.
* Gives: trim_code (the code in the channel's own sense) and trim_range_error.
.control
set trim_flag = uv
set trim_preset_source = vpreset_level
set trim_bit4_source = vcode4
set trim_bit3_source = vcode3
set trim_bit2_source = vcode2
set trim_bit1_source = vcode1
set trim_bit0_source = vcode0
let trim_invert = 0
if $?trim_ov
  set trim_flag = ov
  set trim_preset_source = vpreset_ov_level
  set trim_bit4_source = vcode_ov4
  set trim_bit3_source = vcode_ov3
  set trim_bit2_source = vcode_ov2
  set trim_bit1_source = vcode_ov1
  set trim_bit0_source = vcode_ov0
  let trim_invert = 1
end
let trim_code = 0
let trim_bit = 16
let trim_sixth = 0
let trim_range_error = 0
let trim_end = trim_preset + trim_decide
let trim_release = trim_preset + 1e-9
alter vrail pwl = [ 0 $&trim_target 1 $&trim_target ]
alter $trim_preset_source pwl = [ 0 1 $&trim_preset 1 $&trim_release 0 $&trim_end 0 ]
while trim_bit gt 0.5
  let trim_trial = trim_code + trim_bit
  if trim_sixth gt 0
    let trim_trial = 0
  end
  let trim_applied = trim_trial + trim_invert*(31 - 2*trim_trial)
  let trim_b4 = floor(trim_applied/16)
  let trim_b3 = floor(trim_applied/8) - 2*floor(trim_applied/16)
  let trim_b2 = floor(trim_applied/4) - 2*floor(trim_applied/8)
  let trim_b1 = floor(trim_applied/2) - 2*floor(trim_applied/4)
  let trim_b0 = trim_applied - 2*floor(trim_applied/2)
  alter $trim_bit4_source dc = $&trim_b4
  alter $trim_bit3_source dc = $&trim_b3
  alter $trim_bit2_source dc = $&trim_b2
  alter $trim_bit1_source dc = $&trim_b1
  alter $trim_bit0_source dc = $&trim_b0
  tran 100n $&trim_end
  let trim_last = length(v($trim_flag)) - 1
  let trim_uv = v($trim_flag)[trim_last]
  let trim_half = v(vdd)[trim_last]/2
  set trim_s_uv = "$&trim_uv"
  set trim_s_half = "$&trim_half"
  destroy all
  let trim_uv = $trim_s_uv
  let trim_half = $trim_s_half
  echo "trim trial $&trim_applied $trim_flag $&trim_uv"

  if trim_sixth gt 0
    if trim_uv lt trim_half
      let trim_range_error = 1
    end
    let trim_bit = 0
  else
    if trim_uv gt trim_half
      let trim_code = trim_trial
    end
    if trim_bit lt 1.5
      if trim_code = 0
        let trim_sixth = 1
      else
        let trim_bit = 0
      end
    else
      let trim_bit = trim_bit/2
    end
  end
end
if trim_code = 31
  let trim_range_error = 1
end
let trim_code = trim_code + trim_invert*(31 - 2*trim_code)
let trim_b4 = floor(trim_code/16)
let trim_b3 = floor(trim_code/8) - 2*floor(trim_code/16)
let trim_b2 = floor(trim_code/4) - 2*floor(trim_code/8)
let trim_b1 = floor(trim_code/2) - 2*floor(trim_code/4)
let trim_b0 = trim_code - 2*floor(trim_code/2)
alter $trim_bit4_source dc = $&trim_b4
alter $trim_bit3_source dc = $&trim_b3
alter $trim_bit2_source dc = $&trim_b2
alter $trim_bit1_source dc = $&trim_b1
alter $trim_bit0_source dc = $&trim_b0
alter $trim_preset_source pwl = [ 0 0 1 0 ]
.endc
