# elv-rail-monitor

A fast window monitor for a 1.0 V buck rail, built as a trimmed hard macro on SKY130. It raises `uv`
when the rail falls through 0.950 V and `ov` when it rises through 1.050 V, and a production trim of
5 bits for each channel holds each trip within 1 % from 1.62 to 1.98 V and -40 to 125 C. One
res_high_po string feeds both channels, each through its own fine string and transmission-gate trim
tree. Each channel has a limited-swing PMOS preamp, whose gain lets a
decision stage with hysteresis switch quickly on a few millivolts at the rail, and an output buffer.
The overvoltage channel's preamp has its inputs swapped, so the same decision stage flags a high rail.
The reference (0.6 V) and the bias current (9 to 11 uA) come from outside and serve both channels. A
successive-approximation FSM in SystemVerilog finds both trim codes, with the rail held at 0.950 V and
then at 1.050 V.

The preamp, the decision stage and the buffer are drawn in Magic, placed once in each channel, and
every row runs on their extracted netlists. The divider and the bias are schematics. A real-number
model in SystemVerilog carries both channels, is fitted at each corner from transistor runs, and the
FSM's testbenches run around it. The FSM goes through the stock OpenROAD flow on sky130_fd_sc_hd. The
datasheet is `doc/datasheet.md`.

```
          ┌──────────────┐ tap    ┌────────┐ outp ┌───────────┐ cmp ┌────────┐
 rail ───►│ divider      │───────►│ preamp │─────►│ decision  │────►│ buffer │──► uv
          │ res_high_po  │   vref►│        │─────►│ hysteresis│  vdd►│ en     │
          │ string,      │        └───▲────┘ outn │ preset    │◄─ preset, en
          │ two fine     │            │ pbias     └─────▲─────┘
          │ strings and  │            │ nbias           │ pbias
          │ 5-bit trees, │ tap_ov ┌───┴────┐     ┌──────┴────┐     ┌────────┐
          │ switched tap │───────►│ preamp │────►│ decision  │────►│ buffer │──► ov
          │ capacitors   │   vref►│ (inn)  │────►│           │     │ en     │
          └──▲────────▲──┘        └───▲────┘     └─────▲─────┘     └───▲────┘
     trim[4:0]  trim_ov[4:0]          │ pbias_ovp      │ pbias_ovd,    │ ov_on
                              ┌───────┴────────────────┴───────────────┴┐   preset_ov, ov_on
                              │ bias mirror                             │◄── ibias (9 to 11 uA), en, en_ov
                              └─────────────────────────────────────────┘
 trim FSM (RTL): clk rst_n start start_ov uv ov ──► trim[4:0] trim_ov[4:0] preset preset_ov done
                                                     range_error range_error_ov
```

The decision stage steers a small current back onto the preamp output that holds its state, which
sets the hysteresis. A clamp keeps its slow node near the balance while the rail is good, and a second
mirror compares it with the balance, so a decision starts close to its end. Capacitors on each tap,
three of them switched by the upper trim bits, carry a fast rail step to the tap at the string's ratio
at every code. After `en` rises from a low of 100 ns or more, a blanking holds `uv` at 1 while the
preamp settles, and then the rising trip is in force, so a rail inside the hysteresis band stays
flagged until it rises past the rising trip. `uv` is valid 0.75 us after `en`. The overvoltage
channel has its own enable `en_ov`: with it low its currents are off, `ov` is 0, and the
undervoltage monitor is as it is alone. After `en_ov` rises `ov` reads 1 until its own blanking ends
and is valid 1 us after `en_ov`.

## Results

Each row of both channels at the four locked corners, with the preamp, the decision stage and the
buffer extracted and the divider and the bias as schematics. The figures come from CI's run of
`signoff run signoff/uvmon.toml` on a clean clone of commit 76527cd, which ended SIGNOFF PASS with
70 of 70 items and 5 of 5 planted faults caught, in 29 min 29 s for the whole of `.ci/run`. Each drawn
block's own configuration ended SIGNOFF PASS in the same run. CI's run on commit 3160426, whose circuits
and benches are those of 76527cd, ended the same way in 26 min 15 s.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| **Overvoltage channel** | | | | | |
| ov_threshold over supply and temperature (V) | 1.0395 to 1.0605 | 1.0478 to 1.0520 | 1.0456 to 1.0496 | (run as ss_cold) | 1.0473 to 1.0518 |
| ov_trim, rising trip the FSM ends on (V) | 1.045 to 1.055 | 1.0497 |  |  |  |
| ov_mismatch, 20 trimmed samples (V) | 1.045 to 1.055 | 1.0473 to 1.0499 | | | |
| ov_delay at 10 mV (ns) | at most 40 | 10.54 | 10.31 | 13.16 | 12.01 |
| ov_delay_low_rail, from 0.85 V (ns) | at most 40 | 10.69 | 10.27 | 14.62 | 12.76 |
| ov_hysteresis (mV) | 9 to 21 | 14.52 | 11.72 | 18.73 | 17.92 |
| ov_hysteresis_end_codes, codes 0 and 31 (mV) | 9 to 21 | 15.12, 14.12 | 12.17, 11.57 | 19.53, 18.32 | 18.48, 17.12 |
| ov_range_high, rising trip at code 0 (V) | at least 1.085 | 1.0906 | 1.0891 | 1.0932 | 1.0928 |
| ov_range_low, rising trip at code 31 (V) | at most 1.015 | 1.0093 | 1.0079 | 1.0116 | 1.0112 |
| ov_divider_step (mV) | 2.25 to 2.75 | 2.61 | 2.60 | 2.61 | 2.61 |
| window_supply, worst state with both channels on (uA) | at most 120 | 108.5 |  |  |  |
| ov_enable_quiet, cases in which `uv` leaves rail-good | 0 | 0 | 0 | 0 | 0 |
| ov_disable, `ov` with `en_ov` low at 1.10 V (share of supply) | at most 0.05 | 0.0000 | 0.0000 | 0.0000 | 0.0002 |
| ov_enable_high_rail, lowest `ov` after it rose, 1.10 V (share of supply) | at least 0.5 | 1.000 | 0.999 | 1.000 | 1.000 |
| ov_wake, `en_ov` to `ov` falling (ns) | at most 1000 | 708 | 723 | 666 | 714 |
| **Undervoltage channel** | | | | | |
| threshold over supply and temperature (V) | 0.9405 to 0.9595 | 0.9484 to 0.9525 | 0.9482 to 0.9522 | (run as ss_cold) | 0.9486 to 0.9530 |
| trim, trip the FSM ends on (V) | 0.945 to 0.955 | 0.9507 |  |  |  |
| mismatch, 20 trimmed samples (V) | 0.945 to 0.955 | 0.9506 to 0.9525 | | | |
| function (errors) | 0 | 0 | 0 | 0 | 0 |
| supply_current and supply_current_margin, worst of rail good, rail bad and preset (uA) | at most 70 and 63 | 60.9 |  |  |  |
| supply_current_bias, 9 and 11 uA (uA) | at most 70 | 54.8, 66.9 |  |  |  |
| supply_current_wake (uA) | at most 70 | 49.4 |  |  |  |
| delay at 10 mV (ns) | at most 40 | 9.33 | 8.30 | 11.54 | 11.26 |
| delay_stretch (ns, stretch) | at most 15 | 9.33 | 8.30 | 11.54 | 11.26 |
| split of the delay: tap, preamp, decision stage, buffer (ns) | | 0.01, 2.67, 6.52, 0.14 | 0.00, 2.58, 5.37, 0.34 | 0.01, 3.42, 7.74, 0.37 | 0.01, 3.08, 7.99, 0.19 |
| delay_end_codes, codes 0 and 31 at 9 uA (ns) | at most 15 | 10.54, 10.28 | 9.26, 8.97 | 12.70, 12.48 | 12.54, 12.48 |
| delay_high_rail, from 1.10 V (ns) | at most 40 | 10.51 | 8.91 | 13.55 | 12.80 |
| delay_high_rail_end_codes, codes 0 and 31 at 9 uA (ns) | at most 40 | 11.44, 12.03 | 9.84, 10.05 | 14.10, 15.80 | 13.78, 15.02 |
| delay_low_bias, 9 uA of bias (ns) | at most 40 | 10.29 | 9.01 | 12.50 | 12.29 |
| hysteresis (mV) | 9 to 21 | 14.28 | 11.53 | 18.68 | 17.93 |
| hysteresis_mismatch, 20 samples (mV) | 9 to 21 | 13.48 to 14.68 | 10.88 to 11.88 | 17.93 to 19.08 | 16.88 to 18.28 |
| hysteresis_cold_high_supply, 1.98 V (mV) | 9 to 21 |  | 10.68 |  |  |
| hysteresis_fast_crossings, -40 and 125 C at 1.62 and 1.98 V (mV) | 9 to 21 | | | | 10.28 to 18.48 |
| hysteresis_bias, 9 and 11 uA (mV) | 9 to 21 | 14.48, 14.08 | 11.68, 11.43 | 18.88, 18.48 | 17.93, 17.48 |
| hysteresis_end_codes, codes 0 and 31 (mV) | 9 to 21 | 15.08, 13.83 | 11.88, 11.33 | 19.48, 18.08 | 18.63, 17.08 |
| hysteresis_end_codes_fast_cold, codes 0 and 31 at -40 C and 1.98 V (mV) | 9 to 21 |  |  |  | 10.87, 10.08 |
| supply_step, cases in which `uv` flips | 0 | 0 | 0 | 0 | 0 |
| preset_in_band, releases that end on the wrong side | 0 | 0 | 0 | 0 | 0 |
| trim_change, code 15 to 16 and back on an enabled monitor, cases that flag | 0 | 0 | 0 | 0 | 0 |
| drop_onto_trip, 1.10 V to 2 mV above code 8's trip, cases that flag | 0 | 0 | 0 | 0 | 0 |
| preamp_gain | at least 1.5 | 1.79 | 2.18 | 1.85 | 1.56 |
| preamp_tail (against saturated) | at least 0.95 | 1.000 | 0.973 | 1.000 | 0.993 |
| preamp_tail_bias, 9 and 11 uA | at least 0.95 | 1.000, 1.000 | 0.977, 0.969 | 1.000, 1.001 | 0.993, 0.993 |
| decision_tail (against saturated) | at least 0.95 | 1.000 | 0.972 | 0.999 | 0.988 |
| decision_tail_bias, 9 and 11 uA | at least 0.95 | 1.000, 1.000 | 0.978, 0.964 | 0.999, 1.000 | 0.988, 0.989 |
| enable_low_rail and enable_low_rail_bias, 9 to 11 uA (lowest `uv` after `en`, share of supply) | at least 0.5 | 1.00 to 1.00 | 1.00 to 1.00 | 1.00 to 1.00 | 1.00 to 1.00 |
| wake and wake_bias, `en` to `uv` falling, 9, 10 and 11 uA (ns) | at most 750 | 422 to 506 | 374 to 446 | 400 to 478 | 479 to 573 |
| enable_state, rail 5 mV above the falling trip, cases off the stated state | 0 | 0 | 0 | 0 | 0 |
| divider_settling, tap at code 16 (ns) | at most 3 | 0.16 | 0.16 | 0.16 | 0.16 |
| divider_step (mV) | 2.25 to 2.75 | 2.61 | 2.60 | 2.61 | 2.61 |
| divider_range_high, trip at code 0 (V) | at least 0.985 | 0.9913 | 0.9929 | 0.9889 | 0.9891 |
| divider_range_low, trip at code 31 (V) | at most 0.915 | 0.9108 | 0.9120 | 0.9085 | 0.9089 |
| disable, `uv` with `en` low (V) | at least 1.5 | 1.80 | 1.62 | 1.62 | 1.98 |
| preset, `uv` in preset (V) | at most 0.1 | 0.001 | 0.000 | 0.000 | 0.001 |
| preset_release, `uv` after preset (V) | at least 1.5 | 1.80 | 1.62 | 1.61 | 1.99 |

A blank cell is a result that its run did not make (some rows run at typical or at one corner only).
Every row is met, the stretch rows of both delays included. The overvoltage rows at 9 and 11 uA, the
overvoltage delay at its end codes and its hysteresis at the fast cold crossing run outside CI (`make
window-sweeps`), and the datasheet gives them. `signoff/pending` lists the drawn divider, bias and top
cell, which are not built yet, and the overvoltage hysteresis over mismatch, whose 20 samples at the
end codes read 8.73 mV at ff, -40 C, 1.98 V and 21.88 mV at ss_hot at worst, against 9 to 21 mV (`make
ov-hysteresis-mismatch` on commit 76527cd, outside CI). The taps' time constant reads the divider bench's resolution of
0.16 ns, because the taps' capacitors carry a rail step at once. Their first edges lie within -2.5 to
+1.1 % of the final move at codes 0, 16 and 31 over the four corners (bench `divider_tap`, same run).
The supply current in each state at 9, 10 and 11 uA, the wake-up and the state after `en` are in the
datasheet. The crossings beyond the four corners are in `doc/corners.md`.

The model, the logic and the flow, from the same run. The model rows are judged at every corner and
the logic rows once.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| model_agreement, model delay at 10 mV against the transistors (%) | at most 20 | model and extracted | 2.22 | 2.10 | 1.33 | 1.20 |
| ov_model_agreement, the same for the overvoltage channel (%) | at most 20 | model and extracted | 1.60 | 1.93 | 1.92 | 1.20 |
| model_untrimmed_trip, fitted falling trip at code 16 (V) | 0.940 to 0.960 | model, fitted on extracted | 0.9482 | 0.9496 | 0.9457 | 0.9461 |
| fsm_bench, undervoltage cases with a wrong done, range_error or preset (of 90) | 0 | model and RTL | 0 | | | |
| trim_model, undervoltage cases off the best code | 0 | model and RTL | 0 | | | |
| ov_fsm, overvoltage cases with a wrong done, range_error_ov or preset_ov (of 90) | 0 | model and RTL | 0 | | | |
| ov_trim_model, overvoltage cases off the best code | 0 | model and RTL | 0 | | | |
| fsm_reset, unknown outputs after reset, overvoltage search included | 0 | model and RTL | 0 | | | |
| flow_setup_slow and flow_setup_fast (ns) | at least 0 | routed netlist | 77.5 and 79.0 | | | |
| flow_hold_slow and flow_hold_fast (ns) | at least 0 | routed netlist | 0.63 and 0.16 | | | |
| flow_route, violations | 0 | routed netlist | 0 | | | |

Over 200 mismatch samples at tt (`make mismatch` on commit deade2e, the monitor before the window,
extracted) the untrimmed falling trip at code 16 spread with a sigma of 9.8 mV, and every trimmed trip
lay within 0.9500 to 0.9526 V. That run was not repeated on the window. The datasheet,
`doc/datasheet.md`, gives these and the delay against overdrive of each channel at each corner.

The planted faults are caught in the same run: `hysteresis_cut` (row hysteresis), `preamp_bleed_via`
(row model_untrimmed_trip), `sar_wrong_bit_bench` and `sar_wrong_bit_model` (rows fsm_bench and
trim_model), `ov_tree_slip` (row ov_threshold), and in `signoff/uvmon_preamp.toml`
`preamp_pair_finger` (LVS).

The layouts of the drawn blocks, each drawn by its script in `layout/` (`make layout`). The sizes are
the bounding boxes of the GDS that `make layout` writes on commit 76527cd. Each is placed once in each
channel.

| Block | Size | Layout |
|---|---|---|
| preamp | 36.0 x 44.6 um | ![preamp](doc/uvmon_preamp_layout.png) |
| decision stage | 33.9 x 36.6 um | ![decision stage](doc/uvmon_decision_layout.png) |
| buffer, with its enable | 4.0 x 6.1 um | ![buffer](doc/uvmon_buffer_layout.png) |

Whole circuit at tt, with the preamp, decision stage and buffer extracted: `en` and `start` rise
together at 1 us, and the FSM trims the undervoltage channel with the rail at 0.950 V. The rail then
rises to 1.050 V, `en_ov` and `start_ov` rise together, and the FSM trims the overvoltage channel.
The rail then steps inside the window, 10 mV below the lowest falling trip that the trim allows, back,
10 mV above the highest rising trip that it allows, and back, and each flag rises and falls in turn.

![monitor at tt](doc/monitor_tt.png)

The plot is drawn by `doc/plot_monitor.py` from the `monitor_wave.txt` that the monitor bench wrote in
its run folder at tt in the same run, where the FSM ended on codes 15 and 15. It needs matplotlib,
which comes from PyPI and is used for plots only.

## Use

| Port | Direction | Function |
|---|---|---|
| rail | analog in | monitored rail, 20.3 uA into the divider at tt (bench divider_tap, sign-off run, divider schematic) |
| vref | analog in | reference, 0.6 V from a source of 1 kOhm or less |
| ibias | bias | 10 uA (9 to 11 uA) drawn out of the pin by an external sink |
| en | digital in | 1 enables, 0 turns the currents off, forces `uv` to 1 and `ov` to 0. It must stay low until the supply is within 1.62 to 1.98 V. `uv` is valid 0.75 us after it rises, and after a low of 100 ns or more the rising trip is in force from then on |
| en_ov | digital in | 1 enables the overvoltage channel while `en` is 1; 0 turns its currents off and forces `ov` to 0. `ov` is valid 1 us after it rises |
| trim0 to trim4 | digital in | undervoltage trim code, higher codes give a lower falling trip. It may change on an enabled monitor |
| trim_ov0 to trim_ov4 | digital in | overvoltage trim code, higher codes give a lower rising trip |
| preset, preset_ov | digital in | 1 holds that channel's decision stage in its rail-good state, except through its wake-up blanking |
| uv | digital out | 1 when the rail is below the falling trip |
| ov | digital out | 1 when the rail is above the rising trip |
| vdd, vss | supply | 1.62 to 1.98 V |

The trim FSM's ports are `clk`, `rst_n`, `start`, `start_ov`, `uv` and `ov` in, and `trim[4:0]`,
`trim_ov[4:0]`, `preset`, `preset_ov`, `done`, `range_error` and `range_error_ov` out. `start` runs
the undervoltage search with the rail held at 0.950 V, `start_ov` the overvoltage one at 1.050 V; a
start that arrives during the other search waits for it, and `done` rises when none is pending. The
datasheet gives the sequence.

## Set-up

The machine must have ngspice with d_cosim, Icarus Verilog, Yosys with read_slang, Magic, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT` and `signoff`, the
project's sign-off command, which runs KLayout for DRC. Only a last line of SIGNOFF PASS from `signoff
run` is signed off. While rows are pending it ends on SIGNOFF OPEN.

```
make monitor    # whole circuit with the trim FSM at tt
make check      # FSM build, synthesis check, tests of the measurements, layouts, signoff run
```

`make check` runs `signoff run` on the monitor's configuration and, beside it, on the configuration of
each drawn block (`signoff/uvmon_preamp.toml`, `signoff/uvmon_decision.toml`,
`signoff/uvmon_buffer.toml`), which add DRC, LVS and the extracted delay of that block. The benches
`model` and `model_ov` fit the real-number model's two channels at each corner, and the bench `flow`
takes the FSM through the flow into its run folder. Targets outside CI:

- `make crossings` runs the shortest bench of each block at the crossings of `doc/corners.md`.
- `make model-params` writes the model's parameters of both channels at the four corners into
  `model/`, where the fsm benches read the typical set.
- `make window-sweeps` runs the overvoltage rows at 9 and 11 uA, its delay at the end codes and its
  hysteresis at the fast cold crossing, which CI's 30 minutes do not hold. The datasheet records its
  results.
- `make mismatch` runs 200 mismatch samples of the trimmed threshold, and of the untrimmed trip and
  hysteresis at code 16, at tt. The datasheet records its results.
- `make hysteresis-mismatch` and `make ov-hysteresis-mismatch` run 20 mismatch samples of each
  channel's hysteresis where it is narrowest and widest. `doc/corners.md` records their results.
- `make cpu-times` prints the CPU seconds of one simulation of each bench at tt.
- `doc/plot_datasheet.py` draws the datasheet's plots from a run folder. It needs matplotlib, which
  comes from PyPI and is used for plots only.

`bash .ci/run` is what CI runs, and it prints the pending list at its end. Every bench carries both
channels, which makes each simulation 2.3 to 2.4 times slower than the monitor's alone (design
review, R37). The seconds below are the wall time of each run folder of the spec check in CI's run on
commit 76527cd, summed over the runs that its rows ask for at the four corners; that check took
1,217 s on 8 cores, and the planted faults 361 s.

| Bench | Runs | Mean (s) | Sum (s) |
|---|---|---|---|
| hysteresis | 107 | 22.3 | 2388 |
| enable | 12 | 86.2 | 1035 |
| ov_threshold | 32 | 29.1 | 931 |
| threshold | 32 | 27.7 | 887 |
| monitor | 4 | 135.2 | 541 |
| delay | 16 | 30.6 | 490 |
| preamp | 12 | 35.3 | 423 |
| model | 4 | 103.7 | 415 |
| model_ov | 4 | 100.1 | 400 |
| divider_tap | 4 | 99.9 | 399 |
| supply_step | 4 | 91.4 | 366 |
| ov_hysteresis | 12 | 24.5 | 293 |
| trim_change | 4 | 63.8 | 255 |
| divider | 4 | 39.2 | 157 |
| ov_enable | 4 | 36.1 | 144 |
| flow | 1 | 134.1 | 134 |
| ov_delay | 4 | 25.2 | 101 |
| decision | 12 | 5.1 | 61 |
| supply | 3 | 17.6 | 53 |
| window_supply | 1 | 16.5 | 17 |
| fsm | 1 | 3.4 | 3 |
| fsm_reset | 1 | 0.3 | 0 |

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit for each block, and the top `uvmon.spice` |
| `rtl/` | trim FSM |
| `model/` | real-number model and its parameters at the four corners |
| `flow/` | design configuration and constraints of the FSM for the OpenROAD flow |
| `benches/` | ngspice benches, the trip and trim searches, the command benches' scripts, the FSM's testbenches |
| `signoff/` | configuration, locked limits, pending list |
| `layout/` | one Magic script for each drawn block, and the drawing procedures they share |
| `tests/` | tests of the measurement scripts and searches, behavioural stand-ins and planted faults in `tests/cases/` |
| `tools/` | generator of the divider netlist |
| `doc/` | datasheet, design review, design notes, corners and crossings, plots and their scripts |
