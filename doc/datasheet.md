# elv-rail-monitor datasheet

elv-rail-monitor is a window monitor for a 1.0 V buck rail, built as a trimmed hard macro on SKY130.
It raises `uv` when the rail falls through 0.950 V and `ov` when it rises through 1.050 V, and
releases each past a hysteresis of about 10 to 20 mV (see Results). One res_high_po string feeds both
channels, each through its own fine string and 5-bit transmission-gate trim tree, a limited-swing PMOS
preamp and a decision stage with hysteresis and preset. The overvoltage channel's preamp has its inputs
swapped, so its decision stage flags a high rail. Capacitors on each tap, switched by the upper trim
bits, carry a fast rail step to the tap at the string's ratio at every code. The reference and the bias
current serve both channels, and the overvoltage channel has an enable of its own. A
successive-approximation FSM sets both trim codes in production, with the rail held at 0.950 V and
then at 1.050 V.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| rail | analog in | rail | monitored rail, with the divider's current (see Supply current) |
| vref | analog in | vdd | reference, 0.6 V from a source of 1 kOhm or less |
| ibias | bias | vdd | 10 uA (9 to 11 uA) drawn out of the pin by an external sink, which sets the PMOS reference |
| en | digital in | vdd | 1 enables, 0 turns every current off, forces `uv` to 1 and `ov` to 0 (see Enable and wake-up) |
| en_ov | digital in | vdd | 1 enables the overvoltage channel while `en` is 1, 0 turns its currents off and forces `ov` to 0 |
| trim0 to trim4 | digital in | vdd | undervoltage trim code, a higher code gives a lower falling trip; it may change on an enabled monitor |
| trim_ov0 to trim_ov4 | digital in | vdd | overvoltage trim code, a higher code gives a lower rising trip |
| preset | digital in | vdd | 1 holds the undervoltage decision stage in the rail-good state, except through the wake-up blanking |
| preset_ov | digital in | vdd | 1 holds the overvoltage decision stage in the not-over state, except through its wake-up blanking |
| uv | digital out | vdd | 1 when the rail is below the falling trip, and once below it until it rises past the rising trip |
| ov | digital out | vdd | 1 when the rail is above the rising trip, and once above it until it falls past the falling trip |
| vdd, vss | supply | | 1.62 to 1.98 V |

The trim FSM (`rtl/uvmon_trim.sv`) is a separate standard-cell block that drives both trim codes and
both presets.

| FSM port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, low active |
| start | in | a rising edge starts the undervoltage search, with the rail held at 0.950 V; two flops synchronise it |
| start_ov | in | a rising edge starts the overvoltage search, with the rail held at 1.050 V; two flops synchronise it |
| uv, ov | in | the monitor's outputs; two flops synchronise each |
| trim[4:0] | out | undervoltage code under test during its search, result after it, 16 after reset |
| trim_ov[4:0] | out | overvoltage code under test during its search, result after it, 16 after reset |
| preset, preset_ov | out | high through the wake-up wait and before each trial of that channel's search, low outside it |
| done | out | high once a search has ended with none pending, until the next search starts |
| range_error | out | high when the undervoltage search ended on code 31, or on code 0 with the rail above its trip |
| range_error_ov | out | high when the overvoltage search ended on code 0, or on code 31 with the rail below its trip |

A start of the other channel during a search, or on the same edge, is kept, and that search runs as
soon as the running one ends, so `done` rises only once both codes are found. Starts on the same edge
run the undervoltage search first. A second start of the channel already searching is ignored. The
rail must be at the level of the search that runs: `preset_ov` rising marks the start of the
overvoltage search, and its wake-up wait of 32 cycles leaves 3.2 us for the rail to move to 1.050 V.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference vref, from a source of 1 kOhm or less | | 0.6 | | V |
| Bias current ibias | 9 | 10 | 11 | uA |
| Load on uv and on ov | | 10 fF and one standard-cell input each | | |
| Trim clock | | 10 | | MHz |
| Time from `en` rising to a valid `uv` | | | 0.75 | us |
| Time from `en_ov` rising to a valid `ov`, `en` high | | | 1 | us |

`en` must stay low until the supply is within its range.

## Enable and wake-up

While `en` is low the currents are off, `uv` is 1 and `ov` is 0. When `en` rises, a blanking timer holds
the decision stage at rail-bad while the bias and the preamp settle, and steers the hysteresis current
onto the rail-bad side. After the blanking the rising trip is therefore in force: `uv` falls once the
rail is above the rising trip, and a rail inside the hysteresis band stays flagged until it rises past
the rising trip. This is the state that the monitor had with `en` low, and it holds after `en` has
been low for 100 ns or more. A low glitch of a few nanoseconds on `en` can leave `uv` as it was. `uv`
is valid 0.75 us after `en` rises.

The blanking wins over `preset`. Preset has no pull-up of its own, so with `preset` held through the
blanking, as the trim FSM holds it, `uv` reads 1 until the blanking ends and 0 after it.

| Figure | Bias | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Time from `en` to `uv` falling, rail 50 mV above the falling trip (ns) | 9 uA | 506 | 446 | 478 | 573 |
| | 10 uA | 460 | 406 | 436 | 521 |
| | 11 uA | 422 | 374 | 400 | 479 |
| Lowest `uv` after `en`, rail 20 mV below the falling trip (share of vdd) | 9, 10 and 11 uA | 1.00 | 1.00 | 1.00 | 1.00 |
| Rail 5 mV above the falling trip: cases that leave `uv` at 0 after 2 us off or a 100 ns pulse low | 10 uA | 0 | 0 | 0 | 0 |
| Supply current from `en` to the end of the blanking, `preset` held (uA) | 10 uA | 49.4 | 41.7 | 50.4 | 64.7 |

The wake-up is longest at 1.98 V and 9 uA, where the timer's charge is least and the blanking
inverter's threshold highest, and shortest at 1.62 V and 11 uA. Bench `enable`, extracted, sign-off
run. The crossings are in `doc/corners.md`.

The overvoltage channel is on while `en` and `en_ov` are both high. With either low its tails, its
preamp's and its decision stage's diodes are off and its buffer holds `ov` at 0, and the
undervoltage channel works as it does alone, because its currents and its bias lines do not pass
through the overvoltage channel's switches. When the channel turns on, its own blanking holds its
decision stage at over, so `ov` reads 1 until the blanking ends, on the safe side as `uv` does after
`en`. After the blanking the falling trip of the overvoltage channel is in force, by the same
construction as the undervoltage one (this state was not run on its own). `ov` is valid 1 us after
`en_ov` rises with `en` high.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Time from `en_ov` to `ov` falling, rail 5 mV above the falling trip of `uv` (ns) | 708 | 723 | 666 | 714 |
| Cases in which `uv` leaves rail-good when the channel turns on there | 0 | 0 | 0 | 0 |
| `ov` with `en_ov` low and the rail at 1.10 V (share of vdd) | 0.0000 | 0.0000 | 0.0000 | 0.0002 |
| Lowest `ov` from 20 ns after it rose behind `en_ov`, rail at 1.10 V (share of vdd) | 1.000 | 0.999 | 1.000 | 1.000 |

Bench `ov_enable`, extracted, sign-off run. The wake-up at 9 and 11 uA is under Overvoltage channel
at the bias ends. The channel's decision stage, whose timer sets the blanking, runs on less current
than the undervoltage one (see Delay against overdrive), and its blanking lasts longer.

## Results

Each result below names its source:

- **Sign-off run.** CI's run of `signoff run signoff/uvmon.toml` on a clean clone of commit 76527cd,
  which ended SIGNOFF PASS with 70 of 70 items and 5 of 5 planted faults caught. The preamp, the
  decision stage and the buffer of both channels are simulated from their extracted layouts
  (capacitance only), the divider and the bias from their schematics.
- **Model.** The real-number model `model/uvmon_model.sv`, fitted at each corner by the benches
  `model` and `model_ov` in the same run.
- **Sweep run.** `make window-sweeps` on commit 76527cd, the overvoltage rows at 9 and 11 uA, at the
  end codes and at the fast cold crossing, extracted.
- **Bias run.** `signoff sim signoff/uvmon.toml preamp decision delay supply --corner
  tt,ss_cold,ss_hot,ff_hot --at ibias_a=8e-6,12e-6 --samples 0` on commit deade2e, the monitor before
  the window, extracted. It was not repeated on the window.
- **Mismatch run.** `make mismatch` on commit deade2e, the monitor before the window, 200 samples at
  tt on the extracted core. It was not repeated on the window.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, low
passives) and ff_hot (1.98 V, 125 C, low passives). The undervoltage channel's figures are read with
the overvoltage channel off, as every undervoltage row is.

### Summary

| Parameter | Min | Typ (tt) | Max | Unit | Condition | Source |
|---|---|---|---|---|---|---|
| Falling trip after trim | 0.9482 | 0.9507 | 0.9530 | V | every corner, supply and temperature | extracted, sign-off run |
| Falling trip after trim, mismatch | 0.9506 | 0.9516 | 0.9525 | V | 20 samples at tt, mean as Typ | extracted, sign-off run |
| Rising trip after trim | 1.0456 | 1.0497 | 1.0520 | V | every corner, supply and temperature | extracted, sign-off run |
| Rising trip after trim, mismatch | 1.0473 | 1.0487 | 1.0499 | V | 20 samples at tt, mean as Typ | extracted, sign-off run |
| Hysteresis of `uv` at the rail | 10.08 | 14.28 | 19.48 | mV | every corner, end code, bias end and mismatch sample below | extracted, sign-off run |
| Hysteresis of `ov` at the rail | 10.32 | 14.52 | 19.53 | mV | every corner, end code and bias end below | extracted, sign-off and sweep runs |
| Delay of `uv` at 10 mV overdrive | 8.30 | 9.33 | 11.54 | ns | every corner, code 16 | extracted, sign-off run |
| Delay of `ov` at 10 mV overdrive | 10.31 | 10.54 | 13.16 | ns | every corner, code 16 | extracted, sign-off run |
| Delay of `uv` at 10 mV, codes 0 and 31, 9 uA | 8.97 | 10.54 | 12.70 | ns | every corner | extracted, sign-off run |
| Delay of `ov` at 10 mV, codes 0 and 31, 9 uA | 11.17 | 11.87 | 14.65 | ns | every corner | extracted, sweep run |
| Delay of `uv` from a 1.10 V rail | 8.91 | 10.51 | 13.55 | ns | every corner, code 16 | extracted, sign-off run |
| Delay of `ov` from a 0.85 V rail | 10.27 | 10.69 | 14.62 | ns | every corner, code 16 | extracted, sign-off run |
| Supply current, undervoltage channel alone, worst state | | 60.9 | | uA | tt, divider excluded | extracted, sign-off run |
| Supply current, window, worst state | | 108.5 | | uA | tt, divider excluded | extracted, sign-off run |
| Time from `en` to a valid `uv` | 374 | 460 | 573 | ns | every corner, 9 to 11 uA | extracted, sign-off run |
| Time from `en_ov` to a valid `ov` | 616 | 708 | 789 | ns | every corner, 9 to 11 uA | extracted, sign-off and sweep runs |
| Trim step at the rail, `uv` | 2.60 | 2.61 | 2.61 | mV | mean over codes 0 to 31 | extracted, sign-off run |
| Trim step at the rail, `ov` | 2.60 | 2.61 | 2.61 | mV | mean over codes 0 to 31 | extracted, sign-off run |
| Falling trip at code 0 and at code 31 | 0.9889 and 0.9085 | 0.9913 and 0.9108 | 0.9929 and 0.9120 | V | untrimmed | extracted, sign-off run |
| Rising trip at code 0 and at code 31 | 1.0891 and 1.0079 | 1.0906 and 1.0093 | 1.0932 and 1.0116 | V | untrimmed | extracted, sign-off run |

### Untrimmed threshold

The trips at code 16, before trim, are where the divider and the preamp's offset put them. The model
benches find them at each corner (extracted, sign-off run), and the mismatch run at tt.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Falling trip of `uv` at code 16 (V) | 0.9482 | 0.9496 | 0.9457 | 0.9461 |
| Rising trip of `uv` at code 16 (V) | 0.9625 | 0.9611 | 0.9644 | 0.9638 |
| Rising trip of `ov` at code 16 (V) | 1.0471 | 1.0453 | 1.0495 | 1.0491 |
| Falling trip of `ov` at code 16 (V) | 1.0325 | 1.0339 | 1.0307 | 1.0313 |

The swapped preamp mirrors the chain's offset, so the overvoltage trips sit on the other side of the
string's balance from the undervoltage ones, and a preamp offset moves the two channels' trips apart.
Over the 200 mismatch samples of the monitor before the window at tt, the falling trip at code 16 lay
from 0.9256 to 0.9802 V, with a mean of 0.9479 V and a sigma of 9.8 mV. The trim reaches about 3.9
sigma below and 4.3 sigma above that mean, and the trim search in those samples ended on codes 6 to
27. The spread is wider than the 5 mV that the plan allowed (design review, R25). The overvoltage
channel's untrimmed spread was not run over many samples. Its 20 trimmed samples below ended on codes
6 to 20 (sign-off run), inside its range.

### Threshold after trim

Each code is found at 27 C and 1.8 V on each process corner (benches `threshold` and `ov_threshold`,
whose trim searches step the code as the FSM does) and then held at each end of the supply and
temperature ranges. ss_hot shares the slow process with ss_cold, so its trimmed trips are the ss_cold
column. Extracted, sign-off run.

| Falling trip of `uv` (V) | tt | ss | ff |
|---|---|---|---|
| 1.62 V, -40 C | 0.9525 | 0.9520 | 0.9530 |
| 1.98 V, -40 C | 0.9524 | 0.9522 | 0.9527 |
| 1.62 V, 125 C | 0.9486 | 0.9484 | 0.9491 |
| 1.98 V, 125 C | 0.9484 | 0.9482 | 0.9486 |

| Rising trip of `ov` (V) | tt | ss | ff |
|---|---|---|---|
| 1.62 V, -40 C | 1.0478 | 1.0456 | 1.0473 |
| 1.98 V, -40 C | 1.0480 | 1.0456 | 1.0477 |
| 1.62 V, 125 C | 1.0518 | 1.0493 | 1.0512 |
| 1.98 V, 125 C | 1.0520 | 1.0496 | 1.0518 |

The limits are 0.9405 to 0.9595 V and 1.0395 to 1.0605 V. Both trips move by about 4 mV from -40 C to
125 C, the falling trip down and the rising trip up, because the hysteresis that each adds to its
balance grows with absolute temperature. The trim FSM itself, run in ngspice on the whole circuit (bench
`monitor`), ends on codes 15 and 15 at tt with trips of 0.9507 and 1.0497 V, and on codes 15 and 15,
14 and 16, and 14 and 16 at ss_cold, ss_hot and ff_hot, with falling trips of 0.9522, 0.9509 and
0.9512 V and rising trips of 1.0481, 1.0495 and 1.0491 V.

The 20 mismatch samples of row `mismatch` trim to 0.9506 to 0.9525 V, with a sigma of 0.59 mV, and
the 20 of row `ov_mismatch` to 1.0473 to 1.0499 V, with a sigma of 0.93 mV (sign-off run). The
undervoltage search keeps the highest code whose falling trip is at or above 0.950 V, and the
overvoltage search the lowest code whose rising trip is at or below 1.050 V, each found to the
search's 0.25 mV, so each trimmed trip lies within one step on the safe side of its target. Over the
200 samples of the mismatch run, on the monitor before the window, the trimmed falling trip lay from
0.9500 to 0.9526 V with a sigma of 0.78 mV.

### Hysteresis

Measured as the rising trip less the falling trip, each found by bisection with the rail held 3 us at
each level, at code 16 unless the row says otherwise. Extracted, sign-off run, and sweep run where the
row says so. The limit is 9 to 21 mV.

| Hysteresis of `uv` (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Corner | 14.28 | 11.53 | 18.68 | 17.93 |
| 20 mismatch samples, least to greatest | 13.48 to 14.68 | 10.88 to 11.88 | 17.93 to 19.08 | 16.88 to 18.28 |
| 1.98 V | | 10.68 | | |
| -40 C and 125 C at 1.62 and 1.98 V | | | | 10.28 to 18.48 |
| Bias of 9 and 11 uA | 14.48, 14.08 | 11.68, 11.43 | 18.88, 18.48 | 17.93, 17.48 |
| Codes 0 and 31 | 15.08, 13.83 | 11.88, 11.33 | 19.48, 18.08 | 18.63, 17.08 |
| Codes 0 and 31 at -40 C and 1.98 V | | | | 10.87, 10.08 |

| Hysteresis of `ov` (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Corner | 14.52 | 11.72 | 18.73 | 17.92 |
| Codes 0 and 31 | 15.12, 14.12 | 12.17, 11.57 | 19.53, 18.32 | 18.48, 17.12 |
| Bias of 9 and 11 uA (sweep run) | 14.72, 14.52 | 11.92, 11.72 | 18.93, 18.73 | 17.92, 17.52 |
| Codes 0 and 31 at -40 C and 1.98 V (sweep run) | | | | 11.13, 10.32 |

Each trip is found to 0.2 mV, so nearby conditions often read the same figure. The hysteresis is set
at the tap, so the rail sees it divided by the code's ratio, wider at code 0 and narrower at code 31.
The overvoltage tap divides the rail by 0.554 to 0.598 against 0.601 to 0.654, which would make the same
decision stage's hysteresis 9 % wider at the rail. The overvoltage decision stage therefore runs on a
bias line 7.5 % below its preamp's density: referred to the tap the hysteresis is 2 Ih/gm of the
preamp pair, so it drops by that share, and both channels sit near the middle of their window.

On the monitor before the window, 20 mismatch samples at ff, -40 C and 1.98 V read 9.57 to 10.35 mV
at code 31 and 9.76 to 10.74 mV at code 16 (`make hysteresis-mismatch` on commit 829474e, extracted),
and the 200 samples of the mismatch run at tt lay from 12.87 to 15.06 mV at code 16, with a sigma of
0.34 mV. The overvoltage channel's hysteresis spreads more, with a sigma of 0.8 to 1.0 mV, because the
ratio of its two bias lines sets it: 20 samples at code 31 at ff, -40 C, 1.98 V read 8.73 to 12.32 mV
and 20 at code 0 at ss_hot 17.34 to 21.88 mV, so a few parts fall outside 9 to 21 mV at those ends
(`make ov-hysteresis-mismatch` on commit 76527cd, extracted, outside CI). This stands open in
`signoff/pending`, and `doc/corners.md` gives the samples.

### Delay against overdrive

The rail steps with a 1 ns edge from 50 mV above the falling trip at code 16 to the overdrive below
it, and the delay runs from the middle of the edge to `uv` at half the supply, with 10 fF and one
inverter on `uv`. For `ov` the rail steps up from 50 mV below the rising trip to the overdrive above
it, with the same load on `ov`. Circles are the transistors. Lines are the model fitted from the 5, 20
and 50 mV points, drawn from the law as the fit computes it for this edge, which the model benches
check against the model in Icarus at each of their four points. The 10 mV point is not used in the
fit. Extracted, sign-off run.

![delay of uv against overdrive](delay_overdrive.png)

![delay of ov against overdrive](ov_delay_overdrive.png)

The plots are drawn by `doc/plot_datasheet.py delay` and `doc/plot_datasheet.py ov_delay` from the
sign-off run's folder.

| Overdrive | `uv`, tt | ss_cold | ss_hot | ff_hot | `ov`, tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| 5 mV (ns) | 13.0 | 11.6 | 15.8 | 15.0 | 14.3 | 14.3 | 17.9 | 15.8 |
| 10 mV (ns) | 9.4 | 8.3 | 11.5 | 11.3 | 10.5 | 10.4 | 13.1 | 12.0 |
| 10 mV, model (ns) | 9.6 | 8.5 | 11.7 | 11.4 | 10.7 | 10.6 | 13.3 | 12.2 |
| 20 mV (ns) | 6.8 | 6.0 | 8.3 | 8.3 | 7.7 | 7.5 | 9.6 | 8.9 |
| 50 mV (ns) | 4.4 | 3.9 | 5.5 | 5.5 | 5.0 | 5.1 | 6.3 | 6.0 |
| Model against transistors at 10 mV (%) | 2.2 | 2.1 | 1.3 | 1.2 | 1.6 | 1.9 | 1.9 | 1.2 |

The delay row of the specification (40 ns at 10 mV) and its stretch target of 15 ns are met by both
channels at every corner. The overvoltage channel is 0.8 to 2.0 ns slower. Its decision stage's bias
diode sits 9 mV above `pbias` at tt, against 4 mV for its preamp's, so it runs on less current than
the undervoltage decision stage. The delay benches read 9.33, 8.30, 11.54 and 11.26 ns for `uv` and
10.54, 10.31, 13.16 and 12.01 ns for `ov` at 10 mV, a little apart from the model benches, because
their trips are found to 0.2 mV where the model benches find them to 0.1 mV. A drop from a 1.10 V rail
to 10 mV below the falling trip takes 10.51, 8.91, 13.55 and 12.80 ns, and a rise from 0.85 V to 10 mV
above the rising trip 10.69, 10.27, 14.62 and 12.76 ns.

At the end codes, each from its own trip and with 9 uA of bias, the delay of both channels stays
within the stretch target, because the taps' capacitors follow the code (sign-off run, and sweep run
for `ov`):

| Delay with 9 uA of bias (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `uv`, 10 mV at code 0 | 10.54 | 9.26 | 12.70 | 12.54 |
| `uv`, 10 mV at code 16 | 10.29 | 9.01 | 12.50 | 12.29 |
| `uv`, 10 mV at code 31 | 10.28 | 8.97 | 12.48 | 12.48 |
| `uv`, from 1.10 V at code 0 | 11.44 | 9.84 | 14.10 | 13.78 |
| `uv`, from 1.10 V at code 31 | 12.03 | 10.05 | 15.80 | 15.02 |
| `ov`, 10 mV at code 0 | 11.87 | 11.57 | 14.65 | 13.52 |
| `ov`, 10 mV at code 31 | 11.57 | 11.17 | 14.55 | 13.49 |

The delay bench splits the delay of `uv` at 10 mV at the crossings of the tap with its own middle, of
the preamp's outputs with each other and of the decision stage's output with half the supply
(extracted, sign-off run):

| Part (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Divider, rail to tap | 0.01 | 0.00 | 0.01 | 0.01 |
| Preamp, tap to the crossing of its outputs | 2.67 | 2.58 | 3.42 | 3.08 |
| Decision stage | 6.52 | 5.37 | 7.74 | 7.99 |
| Buffer | 0.14 | 0.34 | 0.37 | 0.19 |

### Divider

One string carries both channels: 10 units from vss, the unit that the overvoltage fine string shunts
(37 units, 4 untapped below its 32 taps and 2 above), the unit that the undervoltage fine string
shunts (31 units), and 6 5/16 units to the rail. Code 16 divides the rail by 0.5766 at the
overvoltage tap and 0.6285 at the undervoltage tap, and the rail draws 20.3 uA at tt (18.5 to 22.7 uA
over the corners, bench `divider_tap`, schematic divider, sign-off run).

Each tap follows a fast rail step through its capacitors, three of them switched by trim bits 4, 3 and
2 between the rail and a quiet copy of it (the rail through about 0.93 MOhm onto about 1.7 pF, shared
by both channels), and the string settles only the remainder. The bench `divider_tap` steps the rail
by 10 mV in 1 ns from the settled state at codes 0, 16 and 31, falling at 0.957 V for the undervoltage
tap and rising at 1.045 V for the overvoltage one, and reads the tap's move 1 ns after the edge against
its final move, the tap's DC share of the new rail. Schematic divider, sign-off run.

| Figure (%), codes 0, 16 and 31 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| First-edge error, `uv` tap | -0.46, -0.64, -1.45 | 1.05, -0.23, -0.99 | -0.45, -0.93, -1.72 | -1.22, -1.46, -2.30 |
| First-edge error, `ov` tap | -0.68, -0.48, -1.57 | -0.04, 0.13, -0.51 | -0.98, -1.05, -2.07 | -1.41, -1.21, -2.48 |
| Move still to come 100 ns after the edge, `uv` tap | -0.36, -0.47, -0.11 | -0.80, -0.90, -0.37 | -0.22, -0.08, 0.13 | -0.18, -0.19, -0.01 |
| The same, `ov` tap | -0.39, -0.52, -0.15 | -0.86, -1.11, -0.45 | -0.14, -0.05, 0.18 | -0.18, -0.19, -0.02 |
| The same 300 ns after the edge, `uv` tap | -0.12, -0.10, 0.00 | -0.22, -0.24, -0.02 | -0.16, -0.10, 0.00 | -0.10, -0.07, 0.00 |
| The same, `ov` tap | -0.16, -0.13, -0.05 | -0.28, -0.27, -0.09 | -0.18, -0.12, -0.04 | -0.12, -0.09, -0.04 |

A negative first-edge error is a tap that moves too little at first, a negative tail one that has
moved too far. With one fixed capacitive share the first edge was +1.2, -2.8 and -6.6 % at tt (design
review, R29). A trim change on an enabled monitor moves no switched plate, so the tap moves by the
code's own step: from code 15 to 16 and back with the rail 3 mV above code 15's trip, the tap steps
1.65, 1.66, 1.64 and 1.64 mV at tt, ss_cold, ss_hot and ff_hot and `uv` stays at 0, and a rail falling
in 1 ns from 1.10 V to 2 mV above code 8's trip is not flagged at any corner (bench `trim_change`,
extracted, sign-off run). The overvoltage code was not changed on an enabled monitor in a bench of its
own; its plates switch between the same rail and quiet node, in the same way.

### Bias current

The macro takes 9 to 11 uA at `ibias`, for both channels. Rows of the project hold both tails in
saturation and the hysteresis at 9 and 11 uA and the delay at 9 uA at every corner. The rows at 9 and
11 uA below come from the sign-off run and those at 8 and 12 uA from the bias run, on the monitor
before the window, both extracted.

| Figure | Bias | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Preamp tail against saturated | 9 and 11 uA | 1.000, 1.000 | 0.977, 0.969 | 1.000, 1.001 | 0.993, 0.993 |
| Decision tail against saturated | 9 and 11 uA | 1.000, 1.000 | 0.978, 0.964 | 0.999, 1.000 | 0.988, 0.989 |
| Delay at 10 mV (ns) | 9 uA | 10.3 | 9.0 | 12.5 | 12.3 |
| Preamp tail against saturated (before the window) | 8 and 12 uA | 1.000, 1.000 | 0.981, 0.964 | 1.000, 1.001 | 0.993, 0.993 |
| Decision tail against saturated (before the window) | 8 and 12 uA | 1.000, 1.000 | 0.983, 0.954 | 0.999, 1.000 | 0.988, 0.989 |
| Preamp gain (before the window) | 8 and 12 uA | 1.79, 1.79 | 2.15, 2.20 | 1.88, 1.83 | 1.58, 1.55 |
| Delay at 10 mV (ns, before the window) | 8 and 12 uA | 11.3, 8.0 | 9.9, 7.2 | 13.9, 9.9 | 13.8, 9.7 |
| Delay at 10 mV at codes 0 and 31 (ns, before the window) | 8 uA | 11.7, 11.3 | 10.3, 9.8 | 14.1, 13.9 | 14.1, 13.9 |
| Delay from 1.10 V (ns, before the window) | 8 and 12 uA | 12.7, 9.1 | 10.8, 7.8 | 16.4, 11.8 | 15.9, 11.3 |
| Supply current, worst state (uA, before the window) | 8 and 12 uA | 48.8, 72.9 | 46.4, 67.9 | 49.1, 73.2 | 51.2, 76.0 |

Preset held `uv` at 0 at 8 and 12 uA at every corner. At 8 uA the delay at 10 mV reached 13.9 ns at
ss_hot and 14.1 ns at code 0, within the stretch target. At 12 uA the supply current reached 72.9 uA
at tt, over the specification's 70 uA, so the bias current must stay within 9 to 11 uA. The
overvoltage channel was not run at 8 and 12 uA. At 9 and 11 uA its hysteresis, delay at the end
codes, wake-up and kick on `uv` are in the sweep run (see Overvoltage channel at the bias ends).

### Supply current

Bias branch included, divider excluded, at code 16, each state averaged over 3 us of a transient
(benches `supply` and `window_supply`, extracted, sign-off run at 10 uA, sign-off run for the
undervoltage channel alone and sweep run for the window at 9 and 11 uA). The rows hold the worst
state of the undervoltage channel alone within 70 uA at 9 and 11 uA and within 63 uA at 10 uA, a
margin of 10 % to the specification's 70 uA, and the window's worst state within 120 uA.

| Undervoltage channel alone, `en_ov` low, at tt (uA) | 9 uA | 10 uA | 11 uA |
|---|---|---|---|
| Rail good, 1.0 V | 51.7 | 57.3 | 63.0 |
| Rail bad, 0.90 V | 54.8 | 60.9 | 66.9 |
| Preset, rail at 0.90 V | 50.4 | 55.9 | 61.4 |
| From `en` to the end of the blanking, `preset` held | 44.7 | 49.4 | 54.3 |

| Window, both channels on, at tt (uA) | 9 uA | 10 uA | 11 uA |
|---|---|---|---|
| Rail inside the window, 1.0 V | 95.5 | 105.7 | 115.7 |
| Rail low, 0.90 V | 98.1 | 108.5 | 118.9 |
| Rail high, 1.10 V | 97.5 | 107.8 | 118.0 |
| Both in preset, rail low | 92.9 | 102.8 | 112.6 |
| Both in preset, rail high | 92.8 | 102.6 | 112.4 |

The rail-bad state of each channel draws most, because its gain stage's load then runs saturated into
its pull-down. Preset opens the gain device, so it draws least. The overvoltage channel adds 47.6 uA
at tt with the rail low. Its bias mirror and diodes are sized for 7.3 uA of that, which was not
measured on its own. With `en_ov` low the
undervoltage channel draws what it draws alone. The rail current into the divider is 20.3 uA at tt
(bench `divider_tap`, divider schematic, sign-off run). At 8 and 12 uA the worst state of the
monitor before the window drew 48.8 and 72.9 uA at tt (bias run).

### Supply steps

With the rail 5 mV above the falling trip (`uv` at 0) and 5 mV below the rising trip (`uv` at 1), the
supply steps by 100 mV in 1 ns towards 1.8 V and back 1 us later (both ways at 1.8 V). `uv` keeps its
state in every case at every corner. The tap moves by at most 2.88, 2.41, 2.89 and 3.32 mV at tt,
ss_cold, ss_hot and ff_hot (bench `supply_step`, extracted, sign-off run). A 5 mV margin at the rail
is 3.15 mV at the tap, so at ff_hot the tap's peak passes it, and the decision stage still keeps its
state. Released from preset 1 mV above and 1 mV below the falling trip, the decision stage
ends on the right side at every corner. The overvoltage channel was not stepped in a bench of its
own.

### Overvoltage channel at the bias ends

The overvoltage rows at 9 and 11 uA run outside CI (sweep run, extracted). Its hysteresis there is in
the Hysteresis table, its delay at the end codes in Delay against overdrive and the window's current
in Supply current.

| Figure | Bias | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Time from `en_ov` to `ov` falling (ns) | 9 uA | 772 | 789 | 726 | 780 |
| | 10 uA | 708 | 723 | 666 | 714 |
| | 11 uA | 656 | 669 | 616 | 660 |
| Cases in which `uv` leaves rail-good when the channel turns on 5 mV above the falling trip | 9 and 11 uA | 0 | 0 | 0 | 0 |
| Lowest `ov` after it rose behind `en_ov`, rail at 1.10 V (share of vdd) | 9 and 11 uA | 1.000 | 0.999 | 1.000 | 1.000 |
| Delay from 0.85 V to 10 mV above the rising trip, codes 0 and 31 (ns) | 9 uA | 12.35, 12.62 | 10.97, 12.01 | 16.73, 17.02 | 14.97, 15.12 |

## Trim

The FSM waits 32 cycles after the `start` edge with `preset` high, so that the bias and the preamp
settle and the wake-up blanking ends. It then tests the bits from 4 down to 0. Each trial presets the
decision stage to rail-good for 2 cycles, releases it and samples `uv` 18 cycles later, through two
flops. A bit is kept when `uv` is 1, because the rail at 0.950 V is then below the falling trip of that
code. If every bit is dropped, a last trial at code 0 sets `range_error` when `uv` stays 0. `done`
rises 135 cycles after the `start` edge, or 155 with the code-0 trial (13.5 to 15.5 us at 10 MHz).
Outside a search the code is held with `preset` low.

The overvoltage search runs on `start_ov` with the rail held at 1.050 V, in the same steps on
`preset_ov` and `ov`. It works on the inverted code k = 31 - `trim_ov`, so a bit is kept when `ov` is
1, the rail then being above the rising trip of that code, and the last trial, when every bit is
dropped, is code 31, which sets `range_error_ov` when `ov` stays 0. It ends on the lowest code whose
rising trip is at or below 1.050 V, so a rail above 1.050 V is never left unflagged. Raise `en_ov`
with `start_ov`, as the monitor bench does, because the wake-up wait covers the channel's blanking. A
start of the other channel during a search waits for it (see Pins).

| Check | Result | Source |
|---|---|---|
| Whole circuit in ngspice with the FSM in d_cosim, tt | codes 15 and 15, trips 0.9507 and 1.0497 V | extracted, sign-off run |
| The same at ss_cold, ss_hot and ff_hot | codes 15, 14 and 14 and 15, 16 and 16; falling trips 0.9522, 0.9509 and 0.9512 V, rising trips 1.0481, 1.0495 and 1.0491 V | extracted, sign-off run |
| The same: `uv` and `ov` inside the window, 10 mV below the lowest and above the highest trimmed trip, and back, every corner | 0 errors | extracted, sign-off run |
| Self-checking bench, 90 undervoltage and 90 overvoltage cases around the model | 0 failures, 0 off the best code | model, sign-off run |
| Cases within the search's 0.25 mV of a code boundary | 0 off the best code of 20 in each channel | model, sign-off run |
| Reset test in Icarus, 96457 samples, four resets in an overvoltage search and one with a search pending | 0 unknown outputs | model, sign-off run |
| Routed on sky130_fd_sc_hd at 10 MHz, 5% derate: setup slack, slow and fast | 77.5 and 79.0 ns | sign-off run |
| Hold slack, slow and fast | 0.63 and 0.16 ns | sign-off run |
| Routing violations (detailed route and antenna) | 0 | sign-off run |

The typical model decides any positive overdrive within t0 + k / v_knee, about 22 ns, far inside the
1.8 us decision window, so the cases near a boundary show the logic and not the resolution of the
transistors.

## Model

`model/uvmon_model.sv` carries both channels: the trip at each code, the hysteresis and the delay
law. Once the rail is past the trip that leaves the present state, the decision node is taken to slew
at a rate set by the overdrive plus a knee, so the decision is reached when the integral of
(v_od + v_knee) over time reaches k, and the flag follows t0 later. For a step this is
t_d = t0 + k / (v_od + v_knee). Each channel's leading trip is vth16 - step (code - 16) +
bow (code - 16)^2, fitted through codes 0, 16 and 31: the falling trip of `uv` and the rising trip of
`ov`, whose other trip lies the hysteresis away. After `en` rises the model holds `uv` at 1 for the
0.75 us within which `uv` is valid, and after `en` and `en_ov` are both high it holds `ov` at 1 for
1 us. `ov` is 0 while either is low. The parameters below were written by the benches `model` and
`model_ov` (`make model-params` on commit 76527cd, with the same results as the sign-off run).

| Parameter | `uv`, tt | ss_cold | ss_hot | ff_hot | `ov`, tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| vth16, leading trip at code 16 (V) | 0.94817 | 0.94964 | 0.94573 | 0.94612 | 1.04705 | 1.04529 | 1.04949 | 1.04910 |
| step (mV a code) | 2.592 | 2.599 | 2.586 | 2.586 | 2.624 | 2.611 | 2.631 | 2.624 |
| bow (uV) | 6.99 | 6.98 | 7.01 | 7.01 | 7.18 | 8.02 | 6.71 | 7.16 |
| hysteresis (mV) | 14.28 | 11.46 | 18.65 | 17.71 | 14.60 | 11.43 | 18.77 | 17.78 |
| t0 (ns) | 2.24 | 2.06 | 3.03 | 2.96 | 2.64 | 2.86 | 3.45 | 3.23 |
| k (V ns) | 0.1067 | 0.0901 | 0.1236 | 0.1314 | 0.1224 | 0.1075 | 0.1472 | 0.1457 |
| v_knee (mV) | 5.29 | 4.92 | 4.98 | 6.29 | 5.94 | 4.74 | 5.49 | 7.02 |

## Mismatch run

This run was made on the monitor before the window and was not repeated on it. `make mismatch
JOBS=7` on commit deade2e ran `signoff sim signoff/uvmon.toml threshold model --corner
tt --samples 200 -j 7 --out build/mismatch`, with the preamp, the decision stage and the buffer
extracted, in 41 minutes. Every one of the 200 samples of both benches gave its results, and none
failed. In every sample the model's delay at 10 mV lay within 0.02 to 3.4 % of the transistors'. The
histograms are drawn by `doc/plot_datasheet.py mismatch build/mismatch doc/mismatch_tt.png`.

![mismatch at tt](mismatch_tt.png)
