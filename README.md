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
          │ 5-bit tree   │ vref►│        │◄────►│ mirror,   │◄── preset
          └──────▲───────┘      └───▲────┘      │ wake-up   │
                 │ trim[4:0]        │           └─────▲─────┘
                 │                  │ pbias, nbias    │ pbias, en
                 │              ┌───┴─────────────────┴┐
                 │              │ bias mirror          │◄── ibias (10 uA), en
                 │              └──────────────────────┘
          trim FSM (RTL): clk rst_n start uv ──► trim[4:0] preset done range_error
```

The decision stage steers a small current back onto the preamp output that holds its state, which
sets the hysteresis, and holds `uv` at 1 for 0.36 to 0.50 us after `en` rises while the preamp settles
(bench `enable`, E run below).

## Results

Each row at the four locked corners, on the schematics (S) and with the preamp, decision stage and
buffer extracted (E). The divider and the bias are schematics in both. Results come from two runs:

- S: `signoff sim signoff/uvmon.toml threshold delay hysteresis supply monitor enable preamp divider
  divider_tap decision --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0` on commit 1e70e4d,
  whose schematics carry estimated wire loads.
- E: the CI run, `bash .ci/run` on a clean clone of commit 5c4b356, whose `signoff run
  signoff/uvmon.toml` simulates the extracted core.

| Row | Limit | tt S | tt E | ss_cold S | ss_cold E | ss_hot S | ss_hot E | ff_hot S | ff_hot E |
|---|---|---|---|---|---|---|---|---|---|
| threshold over supply and temperature (V) | 0.9405 to 0.9595 | 0.9497 to 0.9540 | 0.9497 to 0.9540 | 0.9497 to 0.9538 | 0.9498 to 0.9538 | 0.9497 to 0.9538 | (run as ss_cold) | 0.9475 to 0.9521 | 0.9475 to 0.9521 |
| trim, trip the FSM ends on (V) | 0.945 to 0.955 | 0.9520 | 0.9520 | 0.9507 | | 0.9524 | | 0.9505 | |
| mismatch, 20 trimmed samples (V) | 0.945 to 0.955 | | 0.9500 to 0.9525 | | | | | | |
| function (errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_current (uA) | at most 70 | 57.4 | 57.4 | 55.2 | | 57.7 | | 59.7 | |
| delay at 10 mV (ns) | at most 40 | 13.3 | 17.6 | 12.8 | 16.9 | 17.9 | 23.3 | 16.3 | 22.1 |
| delay_stretch (ns, stretch) | at most 15 | 13.3 | 17.6 | 12.8 | 16.9 | 17.9 | 23.3 | 16.3 | 22.1 |
| delay_high_rail, from 1.10 V (ns) | at most 40 | 16.3 | 21.9 | 14.8 | 20.2 | 20.8 | 27.9 | 20.9 | 28.2 |
| hysteresis (mV) | 9 to 21 | 13.87 | 13.87 | 10.94 | 10.94 | 17.58 | 17.58 | 17.97 | 17.97 |
| hysteresis_mismatch, 20 samples (mV) | 9 to 21 | | 13.28 to 14.45 | | 10.35 to 11.33 | | 16.99 to 18.16 | | 17.19 to 18.36 |
| hysteresis at 1.98 V (mV) | 9 to 21 | 13.67 | | 10.35 | 10.35 | 17.58 | | 17.97 | |
| preamp_gain | at least 1.5 | 2.04 | 2.04 | 2.40 | 2.40 | 2.16 | 2.16 | 1.81 | 1.81 |
| preamp_tail (against saturated) | at least 0.95 | 1.000 | 1.000 | 0.977 | 0.977 | 1.000 | 1.000 | 0.992 | 0.992 |
| decision_tail (against saturated) | at least 0.95 | 1.000 | 1.000 | 0.960 | 0.960 | 1.000 | 1.000 | 0.989 | 0.989 |
| enable_low_rail (lowest `uv` after `en`, share of supply) | at least 0.5 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| divider_settling, tap at code 16 (ns) | at most 3 | 0.49 | 0.71 | 0.16 | 0.38 | 0.16 | 0.38 | 0.71 | 0.81 |
| divider_step (mV) | 2.25 to 2.75 | 2.59 | 2.59 | 2.60 | 2.60 | 2.58 | 2.58 | 2.58 | 2.59 |
| divider_range_high, trip at code 0 (V) | at least 0.985 | 0.9927 | 0.9927 | 0.9940 | 0.9940 | 0.9901 | 0.9901 | 0.9909 | 0.9911 |
| divider_range_low, trip at code 31 (V) | at most 0.915 | 0.9124 | 0.9124 | 0.9136 | 0.9136 | 0.9100 | 0.9100 | 0.9108 | 0.9108 |
| disable, `uv` with `en` low (V) | at least 1.5 | 1.80 | 1.80 | 1.62 | 1.62 | 1.62 | 1.62 | 1.98 | 1.98 |
| preset, `uv` in preset (V) | at most 0.1 | 0.000 | 0.001 | -0.001 | 0.000 | 0.000 | 0.000 | -0.001 | 0.002 |
| preset_release, `uv` after preset (V) | at least 1.5 | 1.79 | 1.80 | 1.61 | 1.62 | 1.62 | 1.62 | 1.97 | 1.98 |

A blank cell is a result that its run did not make (some rows run at typical or at one corner only).
Every row that gates is met. The stretch row of delay is missed at every corner, after the attempts
that `doc/design_notes.md` records. The S results of divider_settling come from the divider bench
before it held the decision stage in preset, and the S run of the monitor predates the start
synchroniser of the FSM. `uv` is valid 0.36 to 0.50 us after `en` rises (bench `enable`, E run). The
crossings beyond the four corners are in `doc/corners.md`.

The model, the logic and the flow, from the same CI run. The model rows are judged at every corner
and the logic rows once.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| model_agreement, model delay at 10 mV against the transistors (%) | at most 20 | model and extracted | 2.22 | 2.20 | 1.75 | 1.75 |
| model_untrimmed_trip, fitted trip at code 16 (V) | 0.940 to 0.960 | model, fitted on extracted | 0.9495 | 0.9507 | 0.9472 | 0.9480 |
| fsm_bench, cases with a wrong done, range_error or preset | 0 | model and RTL | 0 | | | |
| trim_model, cases off the best code | 0 | model and RTL | 0 | | | |
| fsm_reset, unknown outputs after reset | 0 | model and RTL | 0 | | | |
| flow_setup_slow and flow_setup_fast (ns) | at least 0 | routed netlist | 77.6 and 79.1 | | | |
| flow_hold_slow and flow_hold_fast (ns) | at least 0 | routed netlist | 0.64 and 0.16 | | | |
| flow_route, violations | 0 | routed netlist | 0 | | | |

Over 200 mismatch samples at tt (`make mismatch` on commit 8c55d81) the untrimmed trip at code 16
spreads with a sigma of 6.3 mV, and every trimmed trip lies within 0.9500 to 0.9525 V. The datasheet,
`doc/datasheet.md`, gives these and the delay against overdrive at each corner.

The planted faults are caught in the same run: `hysteresis_cut` (row hysteresis), `preamp_bleed_via`
(row model_untrimmed_trip), `sar_wrong_bit_bench` and `sar_wrong_bit_model` (rows fsm_bench and
trim_model), and in `signoff/uvmon_preamp.toml` `preamp_pair_finger` (LVS).

The layouts of the drawn blocks, each drawn by its script in `layout/` (`make layout`). The sizes are
the bounding boxes of the GDS that `make layout` wrote on commit e711927.

| Block | Size | Layout |
|---|---|---|
| preamp | 17.6 x 85.6 um | ![preamp](doc/uvmon_preamp_layout.png) |
| decision stage | 24.0 x 34.1 um | ![decision stage](doc/uvmon_decision_layout.png) |
| buffer | 4.0 x 6.1 um | ![buffer](doc/uvmon_buffer_layout.png) |

Whole circuit at tt, with the preamp, decision stage and buffer extracted: `en` and `start` rise
together at 1 us, the FSM holds preset through its wake-up wait and trims with the rail at 0.950 V,
then the rail rises, drops to 10 mV below the trimmed trip and recovers.

![monitor at tt](doc/monitor_tt.png)

The plot is drawn by `doc/plot_monitor.py` from the `monitor_wave.txt` that the monitor bench wrote in
its run folder at tt in the E run (the CI run of commit 5c4b356). It needs matplotlib, which comes from
PyPI and is used for plots only.

## Use

| Port | Direction | Function |
|---|---|---|
| rail | analog in | monitored rail, 20.2 uA into the divider at tt (bench divider_tap, E run, divider schematic) |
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
  hysteresis at code 16, at tt (about 35 minutes on 8 cores). The datasheet records its results.
- `doc/plot_datasheet.py` draws the datasheet's plots from a run folder. It needs matplotlib, which
  comes from PyPI and is used for plots only.

`bash .ci/run` is what CI runs. It also prints the CPU seconds of one simulation of each bench at tt
(`make cpu-times`) and the pending list.

| Bench | CPU seconds at tt | Simulations |
|---|---|---|
| hysteresis | 113.1 | one |
| flow | 99.8 | the OpenROAD flow and two timing sessions |
| model | 66.2 | eight, and four of the model in Icarus |
| threshold | 52.5 | four, one at each end of supply and temperature |
| monitor | 49.4 | three |
| enable | 46.4 | one |
| delay | 32.3 | one |
| preamp | 29.2 | one |
| divider | 28.5 | one |
| divider_tap | 14.1 | one |
| decision | 7.6 | one |
| supply | 6.3 | one |
| fsm | 1.8 | 81 cases in Icarus |
| fsm_reset | 1.1 | one in Icarus |

These seconds were printed by `make cpu-times` in the CI run of commit 5c4b356 (`bash .ci/run` on a
clean clone), which runs the benches eight at a time on 8 cores, each with its own extraction of the
drawn blocks. In that run `signoff run signoff/uvmon.toml` took 597 s for its spec check and 155 s for
its planted faults, and the whole CI run 18 min 51 s. A 200-sample mismatch run on six cores shared
the machine with it, so the times are longer than on an idle machine.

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
