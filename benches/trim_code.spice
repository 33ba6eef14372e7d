* TRIM CODE
* trim_code is a deck parameter that a row may set. It is read back from vtrim_code and put on the
* code sources bit by bit, and the trip search spans 50 mV either side of that code's nominal
* falling trip (0.950 V at code 16, about 2.6 mV a code).
.param trim_code = 16
vtrim_code trim_code 0 dc {trim_code}
.control
let trim_value = @vtrim_code[dc]
let trim_bit0 = trim_value - 2*floor(trim_value/2)
let trim_bit1 = floor(trim_value/2) - 2*floor(trim_value/4)
let trim_bit2 = floor(trim_value/4) - 2*floor(trim_value/8)
let trim_bit3 = floor(trim_value/8) - 2*floor(trim_value/16)
let trim_bit4 = floor(trim_value/16) - 2*floor(trim_value/32)
alter vcode0 dc = $&trim_bit0
alter vcode1 dc = $&trim_bit1
alter vcode2 dc = $&trim_bit2
alter vcode3 dc = $&trim_bit3
alter vcode4 dc = $&trim_bit4
let trim_nominal = 0.950 + 0.0026*(16 - trim_value)
let trip_lo = trim_nominal - 0.05
let trip_hi = trim_nominal + 0.05
.endc

* OVERVOLTAGE TRIM CODE
* As above for trim_code_ov, whose nominal rising trip is 1.048 V at code 16, about 2.6 mV a code.
.param trim_code_ov = 16
vtrim_code_ov trim_code_ov 0 dc {trim_code_ov}
.control
let trim_ov_value = @vtrim_code_ov[dc]
let trim_ov_bit0 = trim_ov_value - 2*floor(trim_ov_value/2)
let trim_ov_bit1 = floor(trim_ov_value/2) - 2*floor(trim_ov_value/4)
let trim_ov_bit2 = floor(trim_ov_value/4) - 2*floor(trim_ov_value/8)
let trim_ov_bit3 = floor(trim_ov_value/8) - 2*floor(trim_ov_value/16)
let trim_ov_bit4 = floor(trim_ov_value/16) - 2*floor(trim_ov_value/32)
alter vcode_ov0 dc = $&trim_ov_bit0
alter vcode_ov1 dc = $&trim_ov_bit1
alter vcode_ov2 dc = $&trim_ov_bit2
alter vcode_ov3 dc = $&trim_ov_bit3
alter vcode_ov4 dc = $&trim_ov_bit4
let trim_ov_nominal = 1.048 + 0.0026*(16 - trim_ov_value)
.endc
