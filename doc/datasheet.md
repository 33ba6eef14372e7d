# elv-rail-monitor datasheet

elv-rail-monitor is an undervoltage monitor for a 1.0 V buck rail, built as a trimmed hard macro on
SKY130. It raises `uv` when the rail falls through 0.950 V and releases it when the rail rises again
past a hysteresis of 9.96 to 19.34 mV (see Results). A res_high_po divider with a 5-bit
transmission-gate trim tree feeds a limited-swing PMOS preamp and a decision stage with hysteresis and
preset. Capacitors on the divider's tap, switched by the upper trim bits, carry a fast rail step to the
tap at the string's ratio at every code. A successive-approximation FSM sets the trim code in
production with the rail held at 0.950 V.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| rail | analog in | rail | monitored rail, with the divider's current (see Supply current) |
| vref | analog in | vdd | 0.6 V reference |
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
| Reference vref | | 0.6 | | V |
| Bias current ibias | 9 | 10 | 11 | uA |
| Load on uv and on ov | | 10 fF and one standard-cell input each | | |
| Trim clock | | 10 | | MHz |
| Time from `en` rising to a valid `uv` | | | 0.75 | us |
| Time from `en_ov` rising to a valid `ov`, `en` high | | | 1 | us |

`en` must stay low until the supply is within its range.

## Enable and wake-up

While `en` is low the currents are off and `uv` is 1. When `en` rises, a blanking timer holds the
decision stage at rail-bad while the bias and the preamp settle, and steers the hysteresis current onto
the rail-bad side. After the blanking the rising trip is therefore in force: `uv` falls once the rail
is above the rising trip, and a rail inside the hysteresis band stays flagged until it rises past the
rising trip. This is the state that the monitor had with `en` low, and it holds after a pulse of any
length on `en`. `uv` is valid 0.75 us after `en` rises.

The blanking wins over `preset`. Preset has no pull-up of its own, so with `preset` held through the
blanking, as the trim FSM holds it, `uv` reads 1 until the blanking ends and 0 after it.

| Figure | Bias | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Time from `en` to `uv` falling, rail 50 mV above the falling trip (ns) | 9 uA | 480 | 422 | 475 | 566 |
| | 10 uA | 437 | 385 | 432 | 515 |
| | 11 uA | 402 | 354 | 397 | 473 |
| Lowest `uv` after `en`, rail 20 mV below the falling trip (share of vdd) | 9, 10 and 11 uA | 1.00 | 1.00 | 1.00 | 1.00 |
| Rail 5 mV above the falling trip: cases that leave `uv` at 0 after 2 us off or a 100 ns pulse low | 10 uA | 0 | 0 | 0 | 0 |
| Supply current from `en` to the end of the blanking, `preset` held (uA) | 10 uA | 49.6 | 42.2 | 50.5 | 64.3 |

The wake-up is longest at 1.98 V and 9 uA, where the timer's charge is least and the blanking
inverter's threshold highest, and shortest at 1.62 V and 11 uA. Bench `enable`, extracted, sign-off
run. The crossings are in `doc/corners.md`.

## Results

Each result below names its source:

- **Sign-off run.** `signoff run signoff/uvmon.toml` on commit deade2e, which ended SIGNOFF PASS with
  52 of 52 items and 4 of 4 planted faults caught. The preamp, the decision stage and the buffer are
  simulated from their extracted layouts (capacitance only), the divider and the bias from their
  schematics.
- **Model.** The real-number model `model/uvmon_model.sv`, fitted at each corner by the bench `model`
  in the same run.
- **Bias run.** `signoff sim signoff/uvmon.toml preamp decision delay supply --corner
  tt,ss_cold,ss_hot,ff_hot --at ibias_a=8e-6,12e-6 --samples 0` on commit deade2e, extracted.
- **Mismatch run.** `make mismatch` on commit deade2e, 200 samples at tt on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, low
passives) and ff_hot (1.98 V, 125 C, low passives).

### Summary

| Parameter | Min | Typ (tt) | Max | Unit | Condition | Source |
|---|---|---|---|---|---|---|
| Falling trip after trim | 0.9479 | 0.9524 | 0.9543 | V | every corner, supply and temperature | extracted, sign-off run |
| Falling trip after trim, mismatch | 0.9500 | 0.9513 | 0.9526 | V | 200 samples at tt, mean as Typ | extracted, mismatch run |
| Hysteresis at the rail | 9.96 | 14.26 | 19.34 | mV | every corner, end code, bias end and mismatch sample below | extracted, sign-off run |
| Delay at 10 mV overdrive | 8.31 | 9.45 | 11.49 | ns | every corner, code 16 | extracted, sign-off run |
| Delay at 10 mV overdrive, codes 0 and 31, 9 uA | 8.89 | 10.58 | 12.79 | ns | every corner | extracted, sign-off run |
| Delay from a 1.10 V rail | 9.05 | 10.55 | 13.57 | ns | every corner, code 16 | extracted, sign-off run |
| Supply current, worst state | | 60.9 | | uA | tt, divider excluded | extracted, sign-off run |
| Time from `en` to a valid `uv` | 354 | 437 | 566 | ns | every corner, 9 to 11 uA | extracted, sign-off run |
| Trim step at the rail | 2.583 | 2.589 | 2.596 | mV | mean over codes 0 to 31 | extracted, sign-off run |
| Falling trip at code 0 | 0.9880 | 0.9903 | 0.9919 | V | untrimmed | extracted, sign-off run |
| Falling trip at code 31 | 0.9079 | 0.9100 | 0.9114 | V | untrimmed | extracted, sign-off run |

### Untrimmed threshold

The falling trip at code 16, before trim, is where the divider and the preamp's offset put it. The
model bench finds it at each corner (extracted, sign-off run), and the mismatch run at tt.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Falling trip at code 16 (V) | 0.9473 | 0.9488 | 0.9449 | 0.9453 |
| Rising trip at code 16 (V) | 0.9617 | 0.9602 | 0.9636 | 0.9631 |

Over the 200 mismatch samples at tt the falling trip at code 16 lies from 0.9256 to 0.9802 V, with a
mean of 0.9479 V and a sigma of 9.8 mV. The trim reaches 38 mV below and 42 mV above the mean (the
trips at codes 31 and 0 above), about 3.9 and 4.3 sigma, and the trim search in those samples ended
on codes 6 to 27. The spread is wider than the 5 mV that the plan allowed (design review, R25).

### Threshold after trim

The code is found at 27 C and 1.8 V on each process corner (bench `threshold`, whose trim search
steps the code as the FSM does) and then held at each end of the supply and temperature ranges.
ss_hot shares the slow process with ss_cold, so its trimmed trips are the ss_cold column. Extracted,
sign-off run.

| Supply, temperature | tt | ss | ff |
|---|---|---|---|
| 1.62 V, -40 C | 0.9543 | 0.9538 | 0.9523 |
| 1.98 V, -40 C | 0.9541 | 0.9539 | 0.9519 |
| 1.62 V, 125 C | 0.9504 | 0.9502 | 0.9483 |
| 1.98 V, 125 C | 0.9502 | 0.9499 | 0.9479 |

The limit is 0.9405 to 0.9595 V. The trim FSM itself, run in ngspice on the whole circuit at tt (bench
`monitor`), ends on code 14 and a falling trip of 0.9524 V. The 20 mismatch samples of row `mismatch`
trim to 0.9502 to 0.9526 V.

Over the same 200 samples the trimmed falling trip at tt lies from 0.9500 to 0.9526 V, with a mean of
0.9513 V and a sigma of 0.78 mV, so every sample is within the 5 mV that each mismatch sample must
meet. The search keeps the highest code whose trip is at or above 0.950 V, found to the search's
0.25 mV, so the trimmed trip lies within one step above 0.950 V.

### Hysteresis

Measured as the rising trip less the falling trip, each found by bisection with the rail held 3 us at
each level, at code 16 unless the row says otherwise. Extracted, sign-off run. The limit is 9 to
21 mV.

| Condition | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Corner | 14.26 | 11.52 | 18.75 | 17.58 |
| 20 mismatch samples, least to greatest | 13.67 to 14.84 | 11.13 to 11.91 | 18.16 to 19.14 | 16.99 to 18.16 |
| 1.98 V | | 10.74 | | |
| -40 C at 1.62 V and at 1.98 V | | | | 10.94, 10.35 |
| 125 C at 1.62 V and at 1.98 V | | | | 18.36, 17.58 |
| Bias of 9 and 11 uA | 14.65, 14.06 | 11.52, 11.52 | 18.94, 18.36 | 17.97, 17.58 |
| Codes 0 and 31 | 15.04, 13.87 | 12.11, 11.52 | 19.34, 18.16 | 18.36, 16.99 |
| Codes 0 and 31 at -40 C and 1.98 V | | | | 10.93, 9.96 |

Each trip is found to 0.2 mV, so nearby conditions often read the same figure. The hysteresis is set
at the tap, so the rail sees it divided by the code's ratio, about 4 % wider at code 0 and narrower at
code 31 than at code 16. At ff, -40 C and 1.98 V, where it is narrowest, 20 mismatch samples at code 31
read 9.57 to 10.35 mV and 20 at code 16 read 9.76 to 10.74 mV (`make hysteresis-mismatch` on commit
829474e, whose decision stage and preamp are those of deade2e, extracted). Over the 200 samples at
tt the hysteresis at code 16 lies from 12.87 to 15.06 mV, with a sigma of 0.34 mV (mismatch run).

### Delay against overdrive

The rail steps with a 1 ns edge from 50 mV above the falling trip at code 16 to the overdrive below
it, and the delay runs from the middle of the edge to `uv` at half the supply, with 10 fF and one
inverter on `uv`. Circles are the transistors. Lines are the model fitted from the 5, 20 and 50 mV
points, drawn from the law as the fit computes it for this edge, which the model bench checks against
the model in Icarus at each of its four points. The 10 mV point is not used in the fit. Extracted,
sign-off run.

![delay against overdrive](delay_overdrive.png)

The plot is drawn by `doc/plot_datasheet.py delay build/signoff/uvmon doc/delay_overdrive.png` from the
sign-off run's folder.

| Overdrive | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 5 mV (ns) | 13.0 | 11.6 | 16.1 | 15.3 |
| 10 mV (ns) | 9.4 | 8.3 | 11.6 | 11.3 |
| 10 mV, model (ns) | 9.6 | 8.4 | 11.7 | 11.5 |
| 20 mV (ns) | 6.8 | 5.9 | 8.3 | 8.3 |
| 50 mV (ns) | 4.3 | 3.9 | 5.5 | 5.5 |
| Model against transistors at 10 mV (%) | 2.6 | 1.5 | 1.6 | 1.6 |

The delay row of the specification (40 ns at 10 mV) and its stretch target of 15 ns are met at every
corner. The delay bench reads 9.45, 8.31, 11.49 and 11.35 ns at 10 mV, a little apart from the model
bench, because its trip is found to 0.2 mV where the model bench finds it to 0.1 mV. A drop from a
1.10 V rail to 10 mV below the trip takes 10.55, 9.05, 13.57 and 13.20 ns.

At the end codes, each from its own falling trip and with 9 uA of bias, the delay stays within the
stretch target, because the tap's capacitors follow the code:

| Delay with 9 uA of bias (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 10 mV at code 0 | 10.58 | 9.31 | 12.79 | 12.74 |
| 10 mV at code 16 | 10.28 | 9.05 | 12.55 | 12.41 |
| 10 mV at code 31 | 10.30 | 8.89 | 12.56 | 12.51 |
| From 1.10 V at code 0 | 11.72 | 10.05 | 14.33 | 14.08 |
| From 1.10 V at code 31 | 12.33 | 10.07 | 16.14 | 15.50 |

The delay bench splits the delay at 10 mV at the crossings of the tap with its own middle, of the
preamp's outputs with each other and of the decision stage's output with half the supply (extracted,
sign-off run):

| Part (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Divider, rail to tap | 0.01 | 0.00 | 0.01 | 0.01 |
| Preamp, tap to the crossing of its outputs | 2.67 | 2.59 | 3.39 | 3.12 |
| Decision stage | 6.52 | 5.36 | 7.68 | 8.07 |
| Buffer | 0.25 | 0.36 | 0.42 | 0.15 |

### Divider

The divider's tap follows a fast rail step through its capacitors, three of them switched by trim bits
4, 3 and 2 between the rail and a quiet copy of it (the rail through about 0.93 MOhm onto about
1.7 pF), and the string settles only the remainder. The bench `divider_tap` steps the rail by 10 mV in
1 ns from the settled state at codes 0, 16 and 31 and reads the tap's move 1 ns after the edge against
its final move, the tap's DC share of the new rail. Schematic divider, sign-off run.

| Figure (%) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| First-edge error at codes 0, 16 and 31 | -0.76, -0.78, -1.56 | 0.77, -0.38, -1.07 | -0.75, -1.07, -1.80 | -1.50, -1.58, -2.43 |
| Move still to come 100 ns after the edge, codes 0, 16 and 31 | -0.11, -0.16, 0.01 | -0.29, -0.44, 0.01 | -0.12, 0.03, 0.13 | -0.08, -0.04, 0.01 |
| The same 300 ns after the edge | -0.09, -0.08, 0.00 | -0.16, -0.15, 0.00 | -0.13, -0.09, 0.00 | -0.07, -0.06, 0.00 |

A negative first-edge error is a tap that moves too little at first, a negative tail one that has
moved too far. With one fixed capacitive share the first edge was +1.2, -2.8 and -6.6 % at tt (design
review, R29). A trim change on an enabled monitor moves no switched plate, so the tap moves by the
code's own step: from code 15 to 16 and back with the rail 3 mV above code 15's trip, the tap steps
1.64, 1.65, 1.64 and 1.63 mV at tt, ss_cold, ss_hot and ff_hot and `uv` stays at 0, and a rail falling
in 1 ns from 1.10 V to 2 mV above code 8's trip is not flagged at any corner (bench `trim_change`,
extracted, sign-off run).

### Bias current

The macro takes 9 to 11 uA at `ibias`. Rows of the project hold both tails in saturation and the
hysteresis at 9 and 11 uA and the delay at 9 uA at every corner. The rows at 9 and 11 uA below come
from the sign-off run and those at 8 and 12 uA from the bias run, both extracted.

| Figure | Bias | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Preamp tail against saturated | 9 and 11 uA | 1.000, 1.000 | 0.977, 0.969 | 1.001, 1.001 | 0.993, 0.993 |
| Decision tail against saturated | 9 and 11 uA | 1.000, 1.000 | 0.978, 0.964 | 0.999, 1.000 | 0.988, 0.989 |
| Delay at 10 mV (ns) | 9 uA | 10.3 | 9.1 | 12.6 | 12.4 |
| Preamp tail against saturated | 8 and 12 uA | 1.000, 1.000 | 0.981, 0.964 | 1.000, 1.001 | 0.993, 0.993 |
| Decision tail against saturated | 8 and 12 uA | 1.000, 1.000 | 0.983, 0.954 | 0.999, 1.000 | 0.988, 0.989 |
| Preamp gain | 8 and 12 uA | 1.79, 1.79 | 2.15, 2.20 | 1.88, 1.83 | 1.58, 1.55 |
| Delay at 10 mV (ns) | 8 and 12 uA | 11.3, 8.0 | 9.9, 7.2 | 13.9, 9.9 | 13.8, 9.7 |
| Delay at 10 mV at codes 0 and 31 (ns) | 8 uA | 11.7, 11.3 | 10.3, 9.8 | 14.1, 13.9 | 14.1, 13.9 |
| Delay from 1.10 V (ns) | 8 and 12 uA | 12.7, 9.1 | 10.8, 7.8 | 16.4, 11.8 | 15.9, 11.3 |
| Supply current, worst state (uA) | 8 and 12 uA | 48.8, 72.9 | 46.4, 67.9 | 49.1, 73.2 | 51.2, 76.0 |

Preset holds `uv` at 0 at 8 and 12 uA at every corner, which the earlier pull-up in preset did not at
12 uA and ss_cold. At 8 uA the delay at 10 mV reaches 13.9 ns at ss_hot and 14.1 ns at code 0, within
the stretch target. At 12 uA the supply current reaches 72.9 uA at tt, over the specification's
70 uA, so the bias current must stay within 9 to 11 uA.

### Supply current

Bias branch included, divider excluded, at code 16, each state averaged over 3 us of a transient
(bench `supply`, extracted, sign-off run). The rows hold the worst state within 70 uA at 9 and 11 uA
and within 63 uA at 10 uA, a margin of 10 % to the specification's 70 uA.

| State at tt (uA) | 9 uA | 10 uA | 11 uA |
|---|---|---|---|
| Rail good, 1.0 V | 51.7 | 57.3 | 63.0 |
| Rail bad, 0.90 V | 54.8 | 60.9 | 66.9 |
| Preset, rail at 0.90 V | 50.4 | 55.9 | 61.4 |
| From `en` to the end of the blanking, `preset` held | 44.9 | 49.6 | 54.4 |

The rail-bad state draws most, because the gain stage's load then runs saturated into its pull-down.
Preset opens the gain device, so it draws least. The rail current into the divider is 20.3 uA at tt
(bench `divider_tap`, divider schematic, sign-off run). At 8 and
12 uA the worst state draws 48.8 and 72.9 uA at tt (bias run).

### Supply steps

With the rail 5 mV above the falling trip (`uv` at 0) and 5 mV below the rising trip (`uv` at 1), the
supply steps by 100 mV in 1 ns towards 1.8 V and back 1 us later (both ways at 1.8 V). `uv` keeps its
state in every case at every corner. The tap moves by at most 2.69, 2.24, 2.67 and 3.11 mV at tt,
ss_cold, ss_hot and ff_hot (bench `supply_step`, extracted, sign-off run). A 5 mV margin at the rail
is 3.15 mV at the tap. Released from preset 1 mV above and 1 mV below the falling trip, the decision
stage ends on the right side at every corner.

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
| Whole circuit in ngspice with the FSM in d_cosim, tt | code 14, trip 0.9524 V | extracted, sign-off run |
| The same at ss_cold, ss_hot and ff_hot | codes 15, 14 and 14, trips 0.9513, 0.9501 and 0.9505 V | extracted, sign-off run |
| Self-checking bench, 81 cases around the model | 0 failures, 0 off the best code | model, sign-off run |
| Cases within the search's 0.25 mV of a code boundary | 0 off the best code of 20 | model, sign-off run |
| Reset test in Icarus, 41007 samples | 0 unknown outputs | model, sign-off run |
| Routed on sky130_fd_sc_hd at 10 MHz, 5% derate: setup slack, slow and fast | 77.6 and 79.1 ns | sign-off run |
| Hold slack, slow and fast | 0.64 and 0.16 ns | sign-off run |
| Routing violations (detailed route and antenna) | 0 | sign-off run |

The typical model decides any positive overdrive within t0 + k / v_knee, about 22 ns, far inside the
1.8 us decision window, so the cases near a boundary show the logic and not the resolution of the
transistors.

## Model

`model/uvmon_model.sv` carries the trip at each code, the hysteresis and the delay law. Once the rail
is past the trip that leaves the present state, the decision node is taken to slew at a rate set by
the overdrive plus a knee, so the decision is reached when the integral of (v_od + v_knee) over time
reaches k, and `uv` follows t0 later. For a step this is t_d = t0 + k / (v_od + v_knee). The falling
trip is vth16 - step (code - 16) + bow (code - 16)^2, fitted through codes 0, 16 and 31. After `en`
rises the model holds `uv` at 1 for the 0.75 us within which `uv` is valid. The parameters below were
written by the model bench (`make model-params` on commit deade2e, with the same results as the
sign-off run).

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vth16, falling trip at code 16 (V) | 0.94729 | 0.94876 | 0.94495 | 0.94534 |
| step (mV a code) | 2.586 | 2.593 | 2.580 | 2.574 |
| bow (uV) | 7.01 | 6.18 | 6.61 | 7.03 |
| hysteresis (mV) | 14.43 | 11.47 | 18.65 | 17.71 |
| t0 (ns) | 2.10 | 2.10 | 3.02 | 2.98 |
| k (V ns) | 0.1115 | 0.0865 | 0.1224 | 0.1286 |
| v_knee (mV) | 5.61 | 4.55 | 4.71 | 5.86 |

## Mismatch run

`make mismatch JOBS=7` on commit deade2e ran `signoff sim signoff/uvmon.toml threshold model --corner
tt --samples 200 -j 7 --out build/mismatch`, with the preamp, the decision stage and the buffer
extracted, in 41 minutes. Every one of the 200 samples of both benches gave its results, and none
failed. In every sample the model's delay at 10 mV lay within 0.02 to 3.4 % of the transistors'. The
histograms are drawn by `doc/plot_datasheet.py mismatch build/mismatch doc/mismatch_tt.png`.

![mismatch at tt](mismatch_tt.png)
