# elv-rail-monitor datasheet

elv-rail-monitor is an undervoltage monitor for a 1.0 V buck rail, built as a trimmed hard macro on
SKY130. It raises `uv` when the rail falls through 0.950 V and releases it when the rail rises again
past a hysteresis of 10.2 to 18.4 mV (see Results). A res_high_po divider with a 5-bit transmission-gate trim tree feeds a
limited-swing PMOS preamp and a decision stage with hysteresis and preset. A successive-approximation
FSM sets the trim code in production with the rail held at 0.950 V.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| rail | analog in | rail | monitored rail, with the divider's current (see Supply current) |
| vref | analog in | vdd | 0.6 V reference |
| ibias | bias | vdd | 10 uA drawn out of the pin by an external sink, which sets the PMOS reference |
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
`uv` is held at 1 for 0.36 to 0.50 us after `en` rises (bench `enable`, extracted, CI run).

## Results

Each result below names its source:

- **Extracted.** The preamp, the decision stage and the buffer are simulated from their extracted
  layouts (capacitance only), the divider and the bias from their schematics. These come from the CI
  run, `bash .ci/run` on a clean clone of commit 5c4b356, which runs `signoff run signoff/uvmon.toml`.
- **Model.** The real-number model `model/uvmon_model.sv`, fitted at each corner by the bench `model`
  in the same CI run.
- **Mismatch.** `make mismatch` on commit 8c55d81, 200 samples at tt on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, high
passives) and ff_hot (1.98 V, 125 C, low passives).

### Summary

| Parameter | Min | Typ (tt) | Max | Unit | Condition |
|---|---|---|---|---|---|
| Falling trip after trim | 0.9475 | 0.9520 | 0.9540 | V | every corner, supply and temperature |
| Falling trip after trim, mismatch | 0.9500 | 0.9513 | 0.9525 | V | 200 samples at tt, mean as Typ |
| Hysteresis at the rail | 10.16 | 13.87 | 18.36 | mV | every corner, crossing and mismatch sample below |
| Delay at 10 mV overdrive | 16.9 | 17.6 | 23.3 | ns | every corner |
| Delay from a 1.10 V rail | 20.2 | 21.9 | 28.2 | ns | every corner |
| Supply current, enabled | | 57.4 | | uA | tt, divider excluded |
| Trim step at the rail | 2.58 | 2.59 | 2.60 | mV | mean over codes 0 to 31 |
| Falling trip at code 0 | 0.9901 | 0.9927 | 0.9940 | V | untrimmed |
| Falling trip at code 31 | 0.9100 | 0.9124 | 0.9136 | V | untrimmed |

### Untrimmed threshold

The falling trip at code 16, before trim, is where the divider and the preamp's offset put it. The
model bench finds it at each corner (extracted), and the mismatch run at tt.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Falling trip at code 16 (V) | 0.9495 | 0.9507 | 0.9472 | 0.9480 |
| Rising trip at code 16 (V) | 0.9633 | 0.9616 | 0.9648 | 0.9658 |

Over the 200 mismatch samples at tt the falling trip at code 16 lies from 0.9333 to 0.9646 V, with a
mean of 0.9495 V and a sigma of 6.3 mV. The trim reaches at least 35 mV either way (the trips at codes
0 and 31 above), about 5.5 sigma, and the trim search in those samples ended on codes 9 to 21.

### Threshold after trim

The code is found at 27 C and 1.8 V on each process corner (bench `threshold`, whose trim search
steps the code as the FSM does) and then held at each end of the supply and temperature ranges.
ss_hot shares the slow process with ss_cold, so its trimmed trips are the ss_cold column. Extracted,
CI run.

| Supply, temperature | tt | ss | ff |
|---|---|---|---|
| 1.62 V, -40 C | 0.9537 | 0.9533 | 0.9517 |
| 1.98 V, -40 C | 0.9540 | 0.9538 | 0.9521 |
| 1.62 V, 125 C | 0.9497 | 0.9498 | 0.9475 |
| 1.98 V, 125 C | 0.9500 | 0.9500 | 0.9479 |

The limit is 0.9405 to 0.9595 V. The trim FSM itself, run in ngspice on the whole circuit at tt (bench
`monitor`), ends on a falling trip of 0.9520 V.

Over the same 200 samples the trimmed falling trip at tt lies from 0.9500 to 0.9525 V, with a mean of
0.9513 V and a sigma of 0.74 mV, so every sample is within the 5 mV that each mismatch sample must
meet. The search keeps the highest code whose trip is at or above 0.950 V, so the trimmed trip lies
within one step above 0.950 V.

### Hysteresis

Measured at code 16 as the rising trip less the falling trip, each found by bisection with the rail
held 3 us at each level. Extracted, CI run. The limit is 9 to 21 mV.

| Condition | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Corner | 13.87 | 10.94 | 17.58 | 17.97 |
| 20 mismatch samples, least to greatest | 13.28 to 14.45 | 10.35 to 11.33 | 16.99 to 18.16 | 17.19 to 18.36 |
| 1.98 V | | 10.35 | | |
| -40 C at 1.62 V and at 1.98 V | | | | 10.55, 10.16 |
| 125 C at 1.62 V | | | | 18.16 |

Over the 200 samples at tt the hysteresis at code 16 lies from 13.18 to 14.59 mV, with a sigma of
0.27 mV.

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
| 5 mV (ns) | 24.5 | 23.1 | 31.5 | 31.5 |
| 10 mV (ns) | 17.7 | 16.9 | 23.5 | 22.2 |
| 10 mV, model (ns) | 18.1 | 17.3 | 23.9 | 22.6 |
| 20 mV (ns) | 12.8 | 12.3 | 17.1 | 15.5 |
| 50 mV (ns) | 8.3 | 7.8 | 11.0 | 9.8 |
| Model against transistors at 10 mV (%) | 2.2 | 2.2 | 1.7 | 1.7 |

The delay row of the specification (40 ns at 10 mV) is met at every corner. The stretch target of
15 ns is missed at every corner, by 1.9 ns at ss_cold and 8.3 ns at ss_hot. The delay bench reads 17.6,
16.9, 23.3 and 22.1 ns at 10 mV, a little apart from the model bench, because its trip is found to
0.2 mV where the model bench finds it to 0.1 mV. A drop from a 1.10 V rail to 10 mV below the trip
takes 21.9, 20.2, 27.9 and 28.2 ns.

### Supply current

| Parameter | Value | Unit | Source |
|---|---|---|---|
| Supply current, enabled, bias branch included, divider excluded, tt | 57.4 | uA | extracted, CI run |
| The same at ss_cold, ss_hot and ff_hot | 55.2, 57.7, 59.7 | uA | schematic, `signoff sim ... supply --schematic` on commit 1e70e4d |
| Rail current into the divider, tt | 20.2 | uA | bench `divider_tap`, divider schematic, CI run |

The limit is 70 uA at tt.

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
| Whole circuit in ngspice with the FSM in d_cosim, tt | code 15, trip 0.9520 V | extracted, CI run |
| Self-checking bench, 81 cases around the model | 0 failures, 0 off the best code | model, CI run |
| Cases within the search's 0.25 mV of a code boundary | 0 off the best code of 20 | model, CI run |
| Reset test in Icarus, 41007 samples | 0 unknown outputs | model, CI run |
| Routed on sky130_fd_sc_hd at 10 MHz, 5% derate: setup slack, slow and fast | 77.6 and 79.1 ns | CI run |
| Hold slack, slow and fast | 0.64 and 0.16 ns | CI run |
| Routing violations (detailed route and antenna) | 0 | CI run |

The typical model decides any positive overdrive within t0 + k / v_knee, about 42 ns, far inside the
1.8 us decision window, so the cases near a boundary show the logic and not the resolution of the
transistors.

## Model

`model/uvmon_model.sv` carries the trip at each code, the hysteresis and the delay law. Once the rail
is past the trip that leaves the present state, the decision node is taken to slew at a rate set by
the overdrive plus a knee, so the decision is reached when the integral of (v_od + v_knee) over time
reaches k, and `uv` follows t0 later. For a step this is t_d = t0 + k / (v_od + v_knee). The falling
trip is vth16 - step (code - 16) + bow (code - 16)^2, fitted through codes 0, 16 and 31. The
parameters below were written by the model bench (`make model-params` on the tree of commit 5c4b356,
with the same results as the CI run).

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vth16, falling trip at code 16 (V) | 0.94954 | 0.95071 | 0.94720 | 0.94798 |
| step (mV a code) | 2.580 | 2.593 | 2.580 | 2.580 |
| bow (uV) | 7.02 | 6.99 | 7.02 | 7.02 |
| hysteresis (mV) | 13.81 | 10.84 | 17.56 | 17.87 |
| t0 (ns) | 4.31 | 3.76 | 5.45 | 4.93 |
| k (V ns) | 0.2078 | 0.2178 | 0.3041 | 0.2539 |
| v_knee (mV) | 5.49 | 6.53 | 6.87 | 4.71 |

## Mismatch run

`make mismatch JOBS=6` on commit 8c55d81 ran `signoff sim signoff/uvmon.toml threshold model --corner
tt --samples 200 -j 6 --out build/mismatch`, with the preamp, the decision stage and the buffer
extracted. Every one of the 200 samples of both benches gave its results, and none failed. In every
sample the model's delay at 10 mV lay within 1.4 to 3.2 % of the transistors'. The histograms are
drawn by `doc/plot_datasheet.py mismatch build/mismatch doc/mismatch_tt.png`.

![mismatch at tt](mismatch_tt.png)
