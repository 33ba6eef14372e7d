# elv-rail-monitor datasheet

elv-rail-monitor is an undervoltage monitor for a 1.0 V buck rail, built as a trimmed hard macro on
SKY130. It raises `uv` when the rail falls through 0.950 V and releases it when the rail rises again
past a hysteresis of 9.4 to 17.4 mV (see Results). A res_high_po divider with a 5-bit
transmission-gate trim tree feeds a limited-swing PMOS preamp and a decision stage with hysteresis and
preset. A successive-approximation
FSM sets the trim code in production with the rail held at 0.950 V.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| rail | analog in | rail | monitored rail, with the divider's current (see Supply current) |
| vref | analog in | vdd | 0.6 V reference |
| ibias | bias | vdd | 10 uA (9 to 11 uA) drawn out of the pin by an external sink, which sets the PMOS reference |
| en | digital in | vdd | 1 enables, 0 turns the currents off and forces `uv` to 1 |
| trim0 to trim4 | digital in | vdd | trim code, a higher code gives a lower falling trip |
| preset | digital in | vdd | 1 holds the decision stage in the rail-good state |
| uv | digital out | vdd | 1 when the rail is below the trip |
| vdd, vss | supply | | 1.62 to 1.98 V |

The trim FSM (`rtl/uvmon_trim.sv`) is a separate standard-cell block that drives `trim0` to `trim4` and
`preset`.

| FSM port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, low active |
| start | in | a rising edge starts a search; two flops synchronise it |
| uv | in | the monitor's output; two flops synchronise it |
| trim[4:0] | out | code under test during a search, result after it, 16 after reset |
| preset | out | high through the wake-up wait and before each trial, low outside a search |
| done | out | high once a search has ended, until the next search starts |
| range_error | out | high when the search ended on code 31, or on code 0 with the rail above its trip |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference vref | | 0.6 | | V |
| Bias current ibias | 9 | 10 | 11 | uA |
| Load on uv | | 10 fF and one standard-cell input | | |
| Trim clock | | 10 | | MHz |

`en` must stay low until the supply is within its range, and `uv` is valid 0.5 us after `en` rises.
`uv` is held at 1 for 0.38 to 0.51 us after `en` rises (bench `enable`, extracted, CI run).

## Results

Each result below names its source:

- **Extracted.** The preamp, the decision stage and the buffer are simulated from their extracted
  layouts (capacitance only), the divider and the bias from their schematics. These come from the CI
  run, `bash .ci/run` on a clean clone of commit 24076c4, which runs `signoff run signoff/uvmon.toml`.
- **Model.** The real-number model `model/uvmon_model.sv`, fitted at each corner by the bench `model`
  in the same CI run.
- **Bias.** `signoff sim signoff/uvmon.toml preamp decision delay hysteresis supply --corner
  tt,ss_cold,ss_hot,ff_hot --at ibias_a=8e-6,12e-6 --samples 0` on commit 24076c4, extracted.
- **Mismatch.** `make mismatch` on commit 24076c4, 200 samples at tt on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, low
passives) and ff_hot (1.98 V, 125 C, low passives).

### Summary

| Parameter | Min | Typ (tt) | Max | Unit | Condition | Source |
|---|---|---|---|---|---|---|
| Falling trip after trim | 0.9496 | 0.9512 | 0.9531 | V | every corner, supply and temperature | extracted, CI run |
| Falling trip after trim, mismatch | 0.9499 | 0.9514 | 0.9526 | V | 200 samples at tt, mean as Typ | extracted, mismatch run |
| Hysteresis at the rail | 9.38 | 13.09 | 17.38 | mV | every corner, crossing, bias end and mismatch sample below | extracted, CI and bias runs |
| Delay at 10 mV overdrive | 8.8 | 10.2 | 12.3 | ns | every corner | extracted, CI run |
| Delay from a 1.10 V rail | 10.6 | 12.6 | 16.5 | ns | every corner | extracted, CI run |
| Supply current, enabled | | 60.4 | | uA | tt, divider excluded | extracted, CI run |
| Trim step at the rail | 2.58 | 2.59 | 2.59 | mV | mean over codes 0 to 31 | extracted, CI run |
| Falling trip at code 0 | 0.9903 | 0.9919 | 0.9927 | V | untrimmed | extracted, CI run |
| Falling trip at code 31 | 0.9102 | 0.9116 | 0.9124 | V | untrimmed | extracted, CI run |

### Untrimmed threshold

The falling trip at code 16, before trim, is where the divider and the preamp's offset put it. The
model bench finds it at each corner (extracted), and the mismatch run at tt.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Falling trip at code 16 (V) | 0.9488 | 0.9494 | 0.9473 | 0.9473 |
| Rising trip at code 16 (V) | 0.9618 | 0.9603 | 0.9642 | 0.9633 |

Over the 200 mismatch samples at tt the falling trip at code 16 lies from 0.9278 to 0.9743 V, with a
mean of 0.9487 V and a sigma of 9.5 mV. The trim reaches 37 mV below and 43 mV above the mean (the
trips at codes 31 and 0 above), about 3.9 and 4.6 sigma, and the trim search in those samples ended
on codes 7 to 25. The spread is wider than the 5 mV that the plan allowed (design review, R25).

### Threshold after trim

The code is found at 27 C and 1.8 V on each process corner (bench `threshold`, whose trim search
steps the code as the FSM does) and then held at each end of the supply and temperature ranges.
ss_hot shares the slow process with ss_cold, so its trimmed trips are the ss_cold column. Extracted,
CI run.

| Supply, temperature | tt | ss | ff |
|---|---|---|---|
| 1.62 V, -40 C | 0.9526 | 0.9520 | 0.9531 |
| 1.98 V, -40 C | 0.9524 | 0.9523 | 0.9528 |
| 1.62 V, 125 C | 0.9500 | 0.9499 | 0.9504 |
| 1.98 V, 125 C | 0.9496 | 0.9496 | 0.9498 |

The limit is 0.9405 to 0.9595 V. The trim FSM itself, run in ngspice on the whole circuit at tt (bench
`monitor`), ends on code 15 and a falling trip of 0.9512 V.

Over the same 200 samples the trimmed falling trip at tt lies from 0.9499 to 0.9526 V, with a mean of
0.9514 V and a sigma of 0.74 mV, so every sample is within the 5 mV that each mismatch sample must
meet. The search keeps the highest code whose trip is at or above 0.950 V, found to the search's
0.25 mV, so the trimmed trip lies within one step above 0.950 V.

### Hysteresis

Measured at code 16 as the rising trip less the falling trip, each found by bisection with the rail
held 3 us at each level. Extracted, CI run. The limit is 9 to 21 mV.

| Condition | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Corner | 13.09 | 10.74 | 16.80 | 16.02 |
| 20 mismatch samples, least to greatest | 12.70 to 13.48 | 10.35 to 11.13 | 16.60 to 17.38 | 15.62 to 16.60 |
| 1.98 V | | 9.96 | | |
| -40 C at 1.62 V and at 1.98 V | | | | 10.16, 9.38 |
| 125 C at 1.62 V and at 1.98 V | | | | 16.60, 16.02 |
| Bias of 9 and 11 uA | 13.48, 13.09 | 10.94, 10.74 | 16.99, 16.80 | 16.21, 16.02 |
| Bias of 8 and 12 uA (bias run) | 13.48, 12.89 | 10.94, 10.55 | 17.38, 16.60 | 16.41, 15.82 |

Each trip is found to 0.2 mV, so nearby conditions often read the same figure.
Over the 200 samples at tt the hysteresis at code 16 lies from 12.56 to 13.81 mV, with a sigma of
0.28 mV.

### Delay against overdrive

The rail steps with a 1 ns edge from 50 mV above the falling trip at code 16 to the overdrive below
it, and the delay runs from the middle of the edge to `uv` at half the supply, with 10 fF and one
inverter on `uv`. Circles are the transistors. Lines are the model fitted from the 5, 20 and 50 mV
points, drawn from the law as the fit computes it for this edge, which the model bench checks against
the model in Icarus at each of its four points. The 10 mV point is not used in the fit. Extracted, CI
run.

![delay against overdrive](delay_overdrive.png)

The plot is drawn by `doc/plot_datasheet.py delay build/signoff/uvmon doc/delay_overdrive.png` from the
CI run's folder.

| Overdrive | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 5 mV (ns) | 14.8 | 12.6 | 17.7 | 17.1 |
| 10 mV (ns) | 10.2 | 8.7 | 12.1 | 12.3 |
| 10 mV, model (ns) | 10.3 | 8.9 | 12.4 | 12.5 |
| 20 mV (ns) | 7.0 | 6.1 | 8.5 | 8.8 |
| 50 mV (ns) | 4.5 | 4.0 | 5.6 | 5.6 |
| Model against transistors at 10 mV (%) | 0.8 | 1.8 | 2.4 | 2.0 |

The delay row of the specification (40 ns at 10 mV) and its stretch target of 15 ns are met at every
corner. The delay bench reads 10.2, 8.8, 12.2 and 12.3 ns at 10 mV, a little apart from the model
bench, because its trip is found to 0.2 mV where the model bench finds it to 0.1 mV. A drop from a
1.10 V rail to 10 mV below the trip takes 12.6, 10.6, 16.5 and 15.6 ns.

The delay bench splits the delay at 10 mV at the crossings of the tap with its own middle, of the
preamp's outputs with each other and of the decision stage's output with half the supply (extracted,
CI run):

| Part (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Divider, rail to tap | 0.02 | 0.01 | 0.02 | 0.02 |
| Preamp, tap to the crossing of its outputs | 2.99 | 2.78 | 4.11 | 3.61 |
| Decision stage | 6.92 | 5.58 | 7.66 | 8.51 |
| Buffer | 0.24 | 0.38 | 0.42 | 0.15 |

### Bias current

The macro takes 9 to 11 uA at `ibias`. Rows of the project hold both tails in saturation and the
hysteresis at 9 and 11 uA and the delay at 9 uA at every corner. The rows at 9 and 11 uA below come
from the CI run and those at 8 and 12 uA from the bias run, both extracted.

| Figure | Bias | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Preamp tail against saturated | 9 and 11 uA | 1.000, 1.000 | 0.977, 0.969 | 1.000, 1.001 | 0.993, 0.993 |
| Decision tail against saturated | 9 and 11 uA | 1.000, 1.000 | 0.978, 0.965 | 0.999, 1.000 | 0.988, 0.989 |
| Delay at 10 mV (ns) | 9 uA | 11.0 | 9.5 | 13.3 | 13.5 |
| Preamp tail against saturated | 8 and 12 uA | 1.000, 1.000 | 0.981, 0.964 | 1.000, 1.001 | 0.993, 0.993 |
| Decision tail against saturated | 8 and 12 uA | 1.000, 1.000 | 0.983, 0.955 | 0.999, 1.000 | 0.988, 0.989 |
| Preamp gain | 8 and 12 uA | 1.80, 1.79 | 2.16, 2.21 | 1.89, 1.83 | 1.59, 1.55 |
| Delay at 10 mV (ns) | 8 and 12 uA | 12.3, 8.8 | 10.5, 7.6 | 14.6, 10.5 | 15.0, 10.5 |
| Delay from 1.10 V (ns) | 8 and 12 uA | 15.1, 11.0 | 12.6, 9.3 | 19.6, 14.3 | 18.7, 13.5 |
| Supply current (uA) | 8 and 12 uA | 48.4, 72.3 | 46.2, 67.5 | 49.6, 73.9 | 51.3, 75.9 |

At 12 uA and ss_cold preset no longer holds `uv` at 0 with the tap 15 mV below the reference (the
decision bench reads 1.62 V), so the bias current must stay within 9 to 11 uA, where preset holds at
every corner (CI run). At 8 uA the delay at 10 mV reaches 15.0 ns at ff_hot.

### Supply current

| Parameter | Value | Unit | Source |
|---|---|---|---|
| Supply current, enabled, bias branch included, divider excluded, tt | 60.4 | uA | extracted, CI run |
| The same at ss_cold, ss_hot and ff_hot | 57.1, 61.8, 63.7 | uA | schematic, `signoff sim ... supply --schematic` on commit 3404c44 |
| Rail current into the divider, tt | 20.3 | uA | bench `divider_tap`, divider schematic, CI run |

The limit is 70 uA at tt, and the project holds 63 uA there for a margin of 10 %.

### Supply steps

With the rail 5 mV above the falling trip (`uv` at 0) and 5 mV below the rising trip (`uv` at 1), the
supply steps by 100 mV in 1 ns towards 1.8 V and back 1 us later (both ways at 1.8 V). `uv` keeps its
state in every case at every corner and crossing. The tap moves by at most 2.79, 2.33, 2.77 and
3.25 mV at tt, ss_cold, ss_hot and ff_hot (bench `supply_step`, extracted, CI run). A 5 mV margin at
the rail is 3.15 mV at the tap. The kick at ff_hot is larger than that, yet no case flips there, so
its margin is the least of the four corners. Released from preset 1 mV above and 1 mV below the falling
trip, the decision stage ends on the right side at every corner. Both hold at 9 and 11 uA of bias at
every corner as well (`signoff sim signoff/uvmon.toml supply_step --corner tt,ss_cold,ss_hot,ff_hot
--at ibias_a=9e-6,11e-6` on commit 24076c4).

## Trim

The FSM waits 32 cycles after the `start` edge with `preset` high, so that the bias and the preamp
settle and the wake-up blanking ends. It then tests the bits from 4 down to 0. Each
trial presets the decision stage to rail-good for 2 cycles, releases it and samples `uv` 18 cycles
later, through two flops. A bit is kept when `uv` is 1, because the rail at 0.950 V is then below the
falling trip of that code. If every bit is dropped, a last trial at code 0 sets `range_error` when
`uv` stays 0. `done` rises 135 cycles after the `start` edge, or 155 with the code-0 trial (13.5 to
15.5 us at 10 MHz). Outside a search the code is held with `preset` low.

| Check | Result | Source |
|---|---|---|
| Whole circuit in ngspice with the FSM in d_cosim, tt | code 15, trip 0.9512 V | extracted, CI run |
| Self-checking bench, 81 cases around the model | 0 failures, 0 off the best code | model, CI run |
| Cases within the search's 0.25 mV of a code boundary | 0 off the best code of 20 | model, CI run |
| Reset test in Icarus, 41007 samples | 0 unknown outputs | model, CI run |
| Routed on sky130_fd_sc_hd at 10 MHz, 5% derate: setup slack, slow and fast | 77.6 and 79.1 ns | CI run |
| Hold slack, slow and fast | 0.64 and 0.16 ns | CI run |
| Routing violations (detailed route and antenna) | 0 | CI run |

The typical model decides any positive overdrive within t0 + k / v_knee, about 32 ns, far inside the
1.8 us decision window, so the cases near a boundary show the logic and not the resolution of the
transistors.

## Model

`model/uvmon_model.sv` carries the trip at each code, the hysteresis and the delay law. Once the rail
is past the trip that leaves the present state, the decision node is taken to slew at a rate set by
the overdrive plus a knee, so the decision is reached when the integral of (v_od + v_knee) over time
reaches k, and `uv` follows t0 later. For a step this is t_d = t0 + k / (v_od + v_knee). The falling
trip is vth16 - step (code - 16) + bow (code - 16)^2, fitted through codes 0, 16 and 31. The
parameters below were written by the model bench (`make model-params` on the tree of commit 24076c4,
with the same results as the CI run).

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vth16, falling trip at code 16 (V) | 0.94876 | 0.94945 | 0.94729 | 0.94729 |
| step (mV a code) | 2.580 | 2.592 | 2.579 | 2.580 |
| bow (uV) | 7.02 | 7.40 | 7.43 | 6.61 |
| hysteresis (mV) | 13.03 | 10.84 | 16.93 | 15.99 |
| t0 (ns) | 2.44 | 2.17 | 3.05 | 2.78 |
| k (V ns) | 0.0998 | 0.0847 | 0.1217 | 0.1441 |
| v_knee (mV) | 3.37 | 3.45 | 3.56 | 5.40 |

## Mismatch run

`make mismatch JOBS=5` on commit 24076c4 ran `signoff sim signoff/uvmon.toml threshold model --corner
tt --samples 200 -j 5 --out build/mismatch`, with the preamp, the decision stage and the buffer
extracted, in 51 minutes. Every one of the 200 samples of both benches gave its results, and none
failed. In every sample the model's delay at 10 mV lay within 0.07 to 3.3 % of the transistors'. The
histograms are drawn by `doc/plot_datasheet.py mismatch build/mismatch doc/mismatch_tt.png`.

![mismatch at tt](mismatch_tt.png)
