* TRIM SEARCH
* The trim FSM's successive approximation in ngspice's control language, for benches that trim
* without the logic. The rail is held at trim_target. Each trial starts from an operating point
* with preset held, releases it after trim_preset and reads uv trim_decide later, which is when
* the FSM reads its synchroniser's output (16 of the 18 decision cycles at 10 MHz).
* Set before: trim_target, trim_preset, trim_decide.
* Gives: trim_code and trim_range_error.
.control
let trim_code = 0
let trim_bit = 16
let trim_sixth = 0
let trim_range_error = 0
let trim_end = trim_preset + trim_decide
let trim_release = trim_preset + 1e-9
alter vrail pwl = [ 0 $&trim_target 1 $&trim_target ]
alter @vpreset_level[pwl] = [ 0 1 $&trim_preset 1 $&trim_release 0 $&trim_end 0 ]
while trim_bit gt 0.5
  let trim_trial = trim_code + trim_bit
  if trim_sixth gt 0
    let trim_trial = 0
  end
  let trim_b4 = floor(trim_trial/16)
  let trim_b3 = floor(trim_trial/8) - 2*floor(trim_trial/16)
  let trim_b2 = floor(trim_trial/4) - 2*floor(trim_trial/8)
  let trim_b1 = floor(trim_trial/2) - 2*floor(trim_trial/4)
  let trim_b0 = trim_trial - 2*floor(trim_trial/2)
  alter vcode4 dc = $&trim_b4
  alter vcode3 dc = $&trim_b3
  alter vcode2 dc = $&trim_b2
  alter vcode1 dc = $&trim_b1
  alter vcode0 dc = $&trim_b0
  tran 20n $&trim_end
  let trim_last = length(v(uv)) - 1
  let trim_uv = v(uv)[trim_last]
  let trim_half = v(vdd)[trim_last]/2
  set trim_s_uv = "$&trim_uv"
  set trim_s_half = "$&trim_half"
  destroy all
  let trim_uv = $trim_s_uv
  let trim_half = $trim_s_half
  echo "trim trial $&trim_trial uv $&trim_uv"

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
let trim_b4 = floor(trim_code/16)
let trim_b3 = floor(trim_code/8) - 2*floor(trim_code/16)
let trim_b2 = floor(trim_code/4) - 2*floor(trim_code/8)
let trim_b1 = floor(trim_code/2) - 2*floor(trim_code/4)
let trim_b0 = trim_code - 2*floor(trim_code/2)
alter vcode4 dc = $&trim_b4
alter vcode3 dc = $&trim_b3
alter vcode2 dc = $&trim_b2
alter vcode1 dc = $&trim_b1
alter vcode0 dc = $&trim_b0
alter @vpreset_level[pwl] = [ 0 0 1 0 ]
.endc
