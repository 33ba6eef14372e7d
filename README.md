# elv-rail-monitor

A fast window monitor for a 1.0 V buck rail, built as a trimmed hard macro on SKY130. It raises `uv`
when the rail falls through 0.950 V and `ov` when it rises through 1.050 V, and a production trim of
5 bits for each channel holds the falling trip within 1 % and the rising trip within 1 % from 1.62 to
1.98 V and -40 to 125 C. One res_high_po string feeds both channels, each through its own fine string
and transmission-gate trim tree. Each channel has a limited-swing PMOS preamp, whose gain lets a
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
at every code. After `en` rises a blanking holds `uv` at 1 while the preamp settles, and then the
rising trip is in force, so a rail inside the hysteresis band stays flagged until it rises past the
rising trip. `uv` is valid 0.75 us after `en`. The overvoltage channel has its own enable `en_ov`:
with it low its currents are off, `ov` is 0, and the undervoltage monitor is as it is alone. After
`en_ov` rises `ov` reads 1 until its own blanking ends and is valid 1 us after `en_ov`.

## Results

Each row at the four locked corners, with the preamp, the decision stage and the buffer extracted and
the divider and the bias as schematics. The figures come from `signoff run signoff/uvmon.toml` on
commit deade2e, which ended SIGNOFF PASS with 52 of 52 items and 4 of 4 planted faults caught. Each
drawn block's own configuration ended SIGNOFF PASS on the same commit.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| threshold over supply and temperature (V) | 0.9405 to 0.9595 | 0.9502 to 0.9543 | 0.9499 to 0.9539 | (run as ss_cold) | 0.9479 to 0.9523 |
| trim, trip the FSM ends on (V) | 0.945 to 0.955 | 0.9524 | | | |
| mismatch, 20 trimmed samples (V) | 0.945 to 0.955 | 0.9502 to 0.9526 | | | |
| function (errors) | 0 | 0 | 0 | 0 | 0 |
| supply_current and supply_current_margin, worst of rail good, rail bad and preset (uA) | at most 70 and 63 | 60.9 | | | |
| supply_current_bias, 9 and 11 uA (uA) | at most 70 | 54.8, 66.9 | | | |
| supply_current_wake, `en` to the end of the blanking with `preset` held (uA) | at most 70 | 49.6 | | | |
| delay at 10 mV (ns) | at most 40 | 9.45 | 8.31 | 11.49 | 11.35 |
| delay_stretch (ns, stretch) | at most 15 | 9.45 | 8.31 | 11.49 | 11.35 |
| split of the delay: tap, preamp, decision stage, buffer (ns) | | 0.01, 2.67, 6.52, 0.25 | 0.00, 2.59, 5.36, 0.36 | 0.01, 3.39, 7.68, 0.42 | 0.01, 3.12, 8.07, 0.15 |
| delay_end_codes, codes 0 and 31 at 9 uA (ns) | at most 15 | 10.58, 10.30 | 9.31, 8.89 | 12.79, 12.56 | 12.74, 12.51 |
| delay_high_rail, from 1.10 V (ns) | at most 40 | 10.55 | 9.05 | 13.57 | 13.20 |
| delay_high_rail_end_codes, codes 0 and 31 at 9 uA (ns) | at most 40 | 11.72, 12.33 | 10.05, 10.07 | 14.33, 16.14 | 14.08, 15.50 |
| delay_low_bias, 9 uA of bias (ns) | at most 40 | 10.28 | 9.05 | 12.55 | 12.41 |
| hysteresis (mV) | 9 to 21 | 14.26 | 11.52 | 18.75 | 17.58 |
| hysteresis_mismatch, 20 samples (mV) | 9 to 21 | 13.67 to 14.84 | 11.13 to 11.91 | 18.16 to 19.14 | 16.99 to 18.16 |
| hysteresis_cold_high_supply, 1.98 V (mV) | 9 to 21 | | 10.74 | | |
| hysteresis_fast_crossings, -40 and 125 C at 1.62 and 1.98 V (mV) | 9 to 21 | | | | 10.35 to 18.36 |
| hysteresis_bias, 9 and 11 uA (mV) | 9 to 21 | 14.65, 14.06 | 11.52, 11.52 | 18.94, 18.36 | 17.97, 17.58 |
| hysteresis_end_codes, codes 0 and 31 (mV) | 9 to 21 | 15.04, 13.87 | 12.11, 11.52 | 19.34, 18.16 | 18.36, 16.99 |
| hysteresis_end_codes_fast_cold, codes 0 and 31 at -40 C and 1.98 V (mV) | 9 to 21 | | | | 10.93, 9.96 |
| supply_step, cases in which `uv` flips | 0 | 0 | 0 | 0 | 0 |
| preset_in_band, releases that end on the wrong side | 0 | 0 | 0 | 0 | 0 |
| trim_change, code 15 to 16 and back on an enabled monitor, cases that flag | 0 | 0 | 0 | 0 | 0 |
| drop_onto_trip, 1.10 V to 2 mV above code 8's trip, cases that flag | 0 | 0 | 0 | 0 | 0 |
| preamp_gain | at least 1.5 | 1.79 | 2.18 | 1.85 | 1.56 |
| preamp_tail (against saturated) | at least 0.95 | 1.000 | 0.973 | 1.001 | 0.993 |
| preamp_tail_bias, 9 and 11 uA | at least 0.95 | 1.000 | 0.969 to 0.977 | 1.001 | 0.993 |
| decision_tail (against saturated) | at least 0.95 | 1.000 | 0.972 | 0.999 | 0.989 |
| decision_tail_bias, 9 and 11 uA | at least 0.95 | 1.000 | 0.964 to 0.978 | 0.999 to 1.000 | 0.988 to 0.989 |
| enable_low_rail and enable_low_rail_bias, 9 to 11 uA (lowest `uv` after `en`, share of supply) | at least 0.5 | 1.00 | 1.00 | 1.00 | 1.00 |
| wake and wake_bias, `en` to `uv` falling, 9, 10 and 11 uA (ns) | at most 750 | 402 to 480 | 354 to 422 | 397 to 475 | 473 to 566 |
| enable_state, rail 5 mV above the falling trip, cases off the stated state | 0 | 0 | 0 | 0 | 0 |
| divider_settling, tap at code 16 (ns) | at most 3 | 0.16 | 0.16 | 0.16 | 0.16 |
| divider_step (mV) | 2.25 to 2.75 | 2.59 | 2.60 | 2.58 | 2.58 |
| divider_range_high, trip at code 0 (V) | at least 0.985 | 0.9903 | 0.9919 | 0.9880 | 0.9884 |
| divider_range_low, trip at code 31 (V) | at most 0.915 | 0.9100 | 0.9114 | 0.9079 | 0.9083 |
| disable, `uv` with `en` low (V) | at least 1.5 | 1.80 | 1.62 | 1.62 | 1.98 |
| preset, `uv` in preset (V) | at most 0.1 | 0.001 | 0.000 | 0.000 | 0.001 |
| preset_release, `uv` after preset (V) | at least 1.5 | 1.80 | 1.62 | 1.61 | 1.99 |

A blank cell is a result that its run did not make (some rows run at typical or at one corner only).
Every row is met, the stretch row of delay included. `signoff/pending` lists the parts of the
overvoltage window and of the drawn divider, bias and top cell, which are not built yet. The tap's
time constant reads the divider bench's resolution of 0.16 ns, because the tap's capacitors carry a
rail step at once. Its first edge lies within -2.4 to +0.8 % of its final move at codes 0, 16 and 31
over the four corners (bench `divider_tap`, same run). The supply current in each state at 9, 10 and
11 uA, the wake-up and the state after `en` are in the datasheet. The crossings beyond the four
corners are in `doc/corners.md`.

The model, the logic and the flow, from the same run. The model rows are judged at every corner and
the logic rows once.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| model_agreement, model delay at 10 mV against the transistors (%) | at most 20 | model and extracted | 2.59 | 1.46 | 1.60 | 1.56 |
| model_untrimmed_trip, fitted trip at code 16 (V) | 0.940 to 0.960 | model, fitted on extracted | 0.9473 | 0.9488 | 0.9449 | 0.9453 |
| fsm_bench, cases with a wrong done, range_error or preset | 0 | model and RTL | 0 | | | |
| trim_model, cases off the best code | 0 | model and RTL | 0 | | | |
| fsm_reset, unknown outputs after reset | 0 | model and RTL | 0 | | | |
| flow_setup_slow and flow_setup_fast (ns) | at least 0 | routed netlist | 77.6 and 79.1 | | | |
| flow_hold_slow and flow_hold_fast (ns) | at least 0 | routed netlist | 0.64 and 0.16 | | | |
| flow_route, violations | 0 | routed netlist | 0 | | | |

Over 200 mismatch samples at tt (`make mismatch` on commit deade2e, extracted) the untrimmed trip at
code 16 spreads with a sigma of 9.8 mV, and every trimmed trip lies within 0.9500 to 0.9526 V. The
datasheet, `doc/datasheet.md`, gives these and the delay against overdrive at each corner.

The planted faults are caught in the same run: `hysteresis_cut` (row hysteresis), `preamp_bleed_via`
(row model_untrimmed_trip), `sar_wrong_bit_bench` and `sar_wrong_bit_model` (rows fsm_bench and
trim_model), and in `signoff/uvmon_preamp.toml` `preamp_pair_finger` (LVS).

The layouts of the drawn blocks, each drawn by its script in `layout/` (`make layout`). The sizes are
the bounding boxes of the GDS that `make layout` writes on commit deade2e.

| Block | Size | Layout |
|---|---|---|
| preamp | 36.0 x 44.6 um | ![preamp](doc/uvmon_preamp_layout.png) |
| decision stage | 33.9 x 36.6 um | ![decision stage](doc/uvmon_decision_layout.png) |
| buffer | 4.0 x 6.1 um | ![buffer](doc/uvmon_buffer_layout.png) |

Whole circuit at tt, with the preamp, decision stage and buffer extracted: `en` and `start` rise
together at 1 us, the FSM holds preset through its wake-up wait and trims with the rail at 0.950 V,
then the rail rises, drops to 10 mV below the trimmed trip and recovers.

![monitor at tt](doc/monitor_tt.png)

The plot is drawn by `doc/plot_monitor.py` from the `monitor_wave.txt` that the monitor bench wrote in
its run folder at tt in the sign-off run of commit deade2e, where the FSM ended on code 14. It needs
matplotlib, which comes from PyPI and is used for plots only.

## Use

| Port | Direction | Function |
|---|---|---|
| rail | analog in | monitored rail, RAIL_UA uA into the divider at tt (bench divider_tap, sign-off run, divider schematic) |
| vref | analog in | 0.6 V reference |
| ibias | bias | 10 uA (9 to 11 uA) drawn out of the pin by an external sink |
| en | digital in | 1 enables, 0 turns the currents off, forces `uv` to 1 and `ov` to 0. It must stay low until the supply is within 1.62 to 1.98 V. `uv` is valid 0.75 us after it rises, and the rising trip is in force from then on |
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

`make check` runs `signoff run` on the monitor's configuration and on the configuration of each drawn
block (`signoff/uvmon_preamp.toml`, `signoff/uvmon_decision.toml`, `signoff/uvmon_buffer.toml`), which
add DRC, LVS and the extracted delay of that block. The model bench fits the real-number model at
each corner, and the bench `flow` takes the FSM through the flow into its run folder. Targets outside
CI:

- `make crossings` runs the shortest bench of each block at the crossings of `doc/corners.md`.
- `make model-params` writes the model's parameters at the four corners into `model/`, where the fsm
  benches read the typical set.
- `make mismatch` runs 200 mismatch samples of the trimmed threshold, and of the untrimmed trip and
  hysteresis at code 16, at tt. The datasheet records its results.
- `make hysteresis-mismatch` runs 20 mismatch samples of the hysteresis at codes 31 and 16 at ff,
  -40 C and 1.98 V, where it is narrowest. `doc/corners.md` records its results.
- `doc/plot_datasheet.py` draws the datasheet's plots from a run folder. It needs matplotlib, which
  comes from PyPI and is used for plots only.

`bash .ci/run` is what CI runs. It also prints the CPU seconds of one simulation of each bench at tt
(`make cpu-times`) and the pending list.

| Bench | CPU seconds at tt | Simulations in one run of the bench |
|---|---|---|
| enable | 334.6 | one, with a trip search and five transients |
| hysteresis | 224.0 | one |
| delay | 129.3 | one |
| flow | 101.4 | the OpenROAD flow and two timing sessions |
| preamp | 87.5 | one |
| model | 75.6 | eight, and four of the model in Icarus |
| trim_change | 62.1 | one, with two trip searches |
| monitor | 53.8 | three |
| threshold | 53.0 | four, one at each end of supply and temperature |
| supply_step | 52.5 | two trip searches, four supply steps and two preset releases |
| divider | 28.0 | one |
| divider_tap | 26.5 | one |
| supply | 19.9 | one |
| decision | 16.6 | one |
| fsm | 1.8 | 81 cases in Icarus |
| fsm_reset | 1.1 | one in Icarus |

These seconds were printed by `make cpu-times` on commit deade2e, outside a CI run. The target runs
the benches eight at a time on 8 cores, each with its own extraction of the drawn blocks. `trim_change`
was timed in the same way on its own, because the target did not list it yet. The seconds include
every run that the rows of a bench ask for at tt, such as their own supply, temperature, bias and
trim-code values. In the sign-off run of that commit, `signoff run signoff/uvmon.toml -j 6` took 881 s
for its spec check and 264 s for its planted faults, with the three drawn blocks' runs beside it.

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
