# elv-rail-monitor

A fast undervoltage monitor for a 1.0 V buck rail, built as a trimmed hard macro on SKY130. It raises
`uv` when the rail falls through 0.950 V, and a production trim of 5 bits holds that falling trip within
1 % from 1.62 to 1.98 V and -40 to 125 C. A res_high_po divider with a transmission-gate trim tree feeds
a limited-swing PMOS preamp, whose gain lets a decision stage with hysteresis switch quickly on a few
millivolts at the rail. The reference (0.6 V) and the bias current (9 to 11 uA) come from outside. A
successive-approximation FSM in SystemVerilog finds the trim code with the rail held at 0.950 V.

The preamp, the decision stage and the buffer are drawn in Magic, and every row of the monitor runs on
their extracted netlists. The divider and the bias are schematics. A real-number model in
SystemVerilog is fitted at each corner from transistor runs, and the FSM's testbenches run around it. The
FSM goes through the stock OpenROAD flow on sky130_fd_sc_hd. The datasheet is `doc/datasheet.md`.

```
          ┌──────────────┐ tap  ┌────────┐ outp ┌───────────┐ cmp ┌────────┐
 rail ───►│ divider      │─────►│ preamp │◄────►│ decision  │────►│ buffer │──► uv
          │ res_high_po  │      │        │ outn │ pair,     │     └────────┘
          │ 5-bit tree   │ vref►│        │◄────►│ clamp,    │◄── preset
          └──────▲───────┘      └───▲────┘      │ mirrors,  │
                 │ trim[4:0]        │           │ wake-up   │
                 │                  │ pbias,    └─────▲─────┘
                 │                  │ nbias           │ pbias, en
                 │              ┌───┴─────────────────┴┐
                 │              │ bias mirror          │◄── ibias (9 to 11 uA), en
                 │              └──────────────────────┘
          trim FSM (RTL): clk rst_n start uv ──► trim[4:0] preset done range_error
```

The decision stage steers a small current back onto the preamp output that holds its state, which
sets the hysteresis. A clamp keeps its slow node near the balance while the rail is good, and a second
mirror compares it with the balance, so a decision starts close to its end. It holds `uv` at 1 for
0.38 to 0.51 us after `en` rises while the preamp settles (bench `enable`, CI run below).

## Results

Each row at the four locked corners, with the preamp, the decision stage and the buffer extracted and
the divider and the bias as schematics. The figures come from the CI run, `bash .ci/run` on a clean
clone of commit 24076c4, whose `signoff run signoff/uvmon.toml` ended SIGNOFF PASS with 40 of 40 items
and 4 of 4 planted faults caught. Each drawn block's own configuration ended SIGNOFF PASS in the same
run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| threshold over supply and temperature (V) | 0.9405 to 0.9595 | 0.9496 to 0.9526 | 0.9496 to 0.9523 | (run as ss_cold) | 0.9498 to 0.9531 |
| trim, trip the FSM ends on (V) | 0.945 to 0.955 | 0.9512 | | | |
| mismatch, 20 trimmed samples (V) | 0.945 to 0.955 | 0.9502 to 0.9525 | | | |
| function (errors) | 0 | 0 | 0 | 0 | 0 |
| supply_current and supply_current_margin (uA) | at most 70 and 63 | 60.4 | | | |
| delay at 10 mV (ns) | at most 40 | 10.2 | 8.8 | 12.2 | 12.3 |
| delay_stretch (ns, stretch) | at most 15 | 10.2 | 8.8 | 12.2 | 12.3 |
| split of the delay: tap, preamp, decision stage, buffer (ns) | | 0.02, 2.99, 6.92, 0.24 | 0.01, 2.78, 5.58, 0.38 | 0.02, 4.11, 7.66, 0.42 | 0.02, 3.61, 8.51, 0.15 |
| delay_high_rail, from 1.10 V (ns) | at most 40 | 12.6 | 10.6 | 16.5 | 15.6 |
| delay_low_bias, 9 uA of bias (ns) | at most 40 | 11.0 | 9.5 | 13.3 | 13.5 |
| hysteresis (mV) | 9 to 21 | 13.09 | 10.74 | 16.80 | 16.02 |
| hysteresis_mismatch, 20 samples (mV) | 9 to 21 | 12.70 to 13.48 | 10.35 to 11.13 | 16.60 to 17.38 | 15.62 to 16.60 |
| hysteresis_cold_high_supply, 1.98 V (mV) | 9 to 21 | | 9.96 | | |
| hysteresis_fast_crossings, -40 and 125 C at 1.62 and 1.98 V (mV) | 9 to 21 | | | | 9.38 to 16.60 |
| hysteresis_bias, 9 and 11 uA (mV) | 9 to 21 | 13.09 to 13.48 | 10.74 to 10.94 | 16.80 to 16.99 | 16.02 to 16.21 |
| supply_step, cases in which `uv` flips | 0 | 0 | 0 | 0 | 0 |
| preset_in_band, releases that end on the wrong side | 0 | 0 | 0 | 0 | 0 |
| preamp_gain | at least 1.5 | 1.80 | 2.19 | 1.86 | 1.57 |
| preamp_tail (against saturated) | at least 0.95 | 1.000 | 0.973 | 1.000 | 0.993 |
| preamp_tail_bias, 9 and 11 uA | at least 0.95 | 1.000 | 0.969 to 0.977 | 1.000 to 1.001 | 0.993 |
| decision_tail (against saturated) | at least 0.95 | 1.000 | 0.972 | 0.999 | 0.988 |
| decision_tail_bias, 9 and 11 uA | at least 0.95 | 1.000 | 0.965 to 0.978 | 0.999 to 1.000 | 0.988 to 0.989 |
| enable_low_rail (lowest `uv` after `en`, share of supply) | at least 0.5 | 1.00 | 1.00 | 1.00 | 1.00 |
| divider_settling, tap at code 16 (ns) | at most 3 | 0.16 | 0.16 | 0.16 | 0.16 |
| divider_step (mV) | 2.25 to 2.75 | 2.59 | 2.59 | 2.58 | 2.58 |
| divider_range_high, trip at code 0 (V) | at least 0.985 | 0.9919 | 0.9927 | 0.9903 | 0.9903 |
| divider_range_low, trip at code 31 (V) | at most 0.915 | 0.9116 | 0.9124 | 0.9102 | 0.9102 |
| disable, `uv` with `en` low (V) | at least 1.5 | 1.80 | 1.62 | 1.62 | 1.98 |
| preset, `uv` in preset (V) | at most 0.1 | -0.001 | 0.000 | 0.000 | 0.001 |
| preset_release, `uv` after preset (V) | at least 1.5 | 1.80 | 1.62 | 1.62 | 1.98 |

A blank cell is a result that its run did not make (some rows run at typical or at one corner only).
Every row is met, the stretch row of delay included. `signoff/pending` lists only the parts of the
overvoltage window, which is not built yet. The tap's time
constant reads the divider bench's resolution of 0.16 ns, because the tap's capacitive divider carries
a rail step at once. The largest kick of the tap in a supply step is 2.33 to 3.25 mV over the four
corners (bench `supply_step`, extracted, same CI run). The crossings beyond the four corners are in `doc/corners.md`.

The model, the logic and the flow, from the same CI run. The model rows are judged at every corner
and the logic rows once.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| model_agreement, model delay at 10 mV against the transistors (%) | at most 20 | model and extracted | 0.78 | 1.79 | 2.42 | 1.99 |
| model_untrimmed_trip, fitted trip at code 16 (V) | 0.940 to 0.960 | model, fitted on extracted | 0.9488 | 0.9494 | 0.9473 | 0.9473 |
| fsm_bench, cases with a wrong done, range_error or preset | 0 | model and RTL | 0 | | | |
| trim_model, cases off the best code | 0 | model and RTL | 0 | | | |
| fsm_reset, unknown outputs after reset | 0 | model and RTL | 0 | | | |
| flow_setup_slow and flow_setup_fast (ns) | at least 0 | routed netlist | 77.6 and 79.1 | | | |
| flow_hold_slow and flow_hold_fast (ns) | at least 0 | routed netlist | 0.64 and 0.16 | | | |
| flow_route, violations | 0 | routed netlist | 0 | | | |

Over 200 mismatch samples at tt (`make mismatch` on commit 24076c4, extracted) the untrimmed trip at code 16
spreads with a sigma of 9.5 mV, and every trimmed trip lies within 0.9499 to 0.9526 V. The datasheet,
`doc/datasheet.md`, gives these and the delay against overdrive at each corner.

The planted faults are caught in the same run: `hysteresis_cut` (row hysteresis), `preamp_bleed_via`
(row model_untrimmed_trip), `sar_wrong_bit_bench` and `sar_wrong_bit_model` (rows fsm_bench and
trim_model), and in `signoff/uvmon_preamp.toml` `preamp_pair_finger` (LVS).

The layouts of the drawn blocks, each drawn by its script in `layout/` (`make layout`). The sizes are
the bounding boxes of the GDS that `make layout` wrote on commit 24076c4.

| Block | Size | Layout |
|---|---|---|
| preamp | 36.0 x 44.6 um | ![preamp](doc/uvmon_preamp_layout.png) |
| decision stage | 31.4 x 36.6 um | ![decision stage](doc/uvmon_decision_layout.png) |
| buffer | 4.0 x 6.1 um | ![buffer](doc/uvmon_buffer_layout.png) |

Whole circuit at tt, with the preamp, decision stage and buffer extracted: `en` and `start` rise
together at 1 us, the FSM holds preset through its wake-up wait and trims with the rail at 0.950 V,
then the rail rises, drops to 10 mV below the trimmed trip and recovers.

![monitor at tt](doc/monitor_tt.png)

The plot is drawn by `doc/plot_monitor.py` from the `monitor_wave.txt` that the monitor bench wrote in
its run folder at tt in the CI run of commit 24076c4, where the FSM ended on code 15. It needs
matplotlib, which comes from PyPI and is used for plots only.

## Use

| Port | Direction | Function |
|---|---|---|
| rail | analog in | monitored rail, 20.3 uA into the divider at tt (bench divider_tap, CI run, divider schematic) |
| vref | analog in | 0.6 V reference |
| ibias | bias | 10 uA (9 to 11 uA) drawn out of the pin by an external sink |
| en | digital in | 1 enables, 0 turns the currents off and forces `uv` to 1. It must stay low until the supply is within 1.62 to 1.98 V, and `uv` is valid 0.5 us after it rises (see Results) |
| trim0 to trim4 | digital in | trim code, higher codes give a lower falling trip |
| preset | digital in | 1 holds the decision stage in the rail-good state |
| uv | digital out | 1 when the rail is below the trip |
| vdd, vss | supply | 1.62 to 1.98 V |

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
  hysteresis at code 16, at tt (51 minutes with `JOBS=5`). The datasheet records its results.
- `doc/plot_datasheet.py` draws the datasheet's plots from a run folder. It needs matplotlib, which
  comes from PyPI and is used for plots only.

`bash .ci/run` is what CI runs. It also prints the CPU seconds of one simulation of each bench at tt
(`make cpu-times`) and the pending list.

| Bench | CPU seconds at tt | Simulations in one run of the bench |
|---|---|---|
| hysteresis | 161.7 | one |
| flow | 99.9 | the OpenROAD flow and two timing sessions |
| preamp | 90.6 | one |
| delay | 67.5 | one |
| model | 66.1 | eight, and four of the model in Icarus |
| threshold | 61.3 | four, one at each end of supply and temperature |
| monitor | 53.9 | three |
| supply_step | 53.6 | two trip searches, four supply steps and two preset releases |
| enable | 53.3 | one |
| divider | 31.8 | one |
| divider_tap | 17.5 | one |
| decision | 15.9 | one |
| supply | 6.0 | one |
| fsm | 1.9 | 81 cases in Icarus |
| fsm_reset | 1.0 | one in Icarus |

These seconds were printed by `make cpu-times` in the CI run of commit 24076c4 (`bash .ci/run` on a
clean clone with an empty HOME), which runs the benches eight at a time on 8 cores, each with its own
extraction of the drawn blocks. The seconds include every run that the rows of a bench ask for at tt,
such as their own supply, temperature and bias values. In that run `signoff run signoff/uvmon.toml`
took 390 s for its spec check and 129 s for its planted faults, and the whole CI run 14 min 16 s.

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
