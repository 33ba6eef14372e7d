# elv-rail-monitor

A fast undervoltage monitor for a 1.0 V buck rail, built as a trimmed hard macro on SKY130. It raises
`uv` when the rail falls through 0.950 V, and a production trim of 5 bits holds that falling trip within
1 % from 1.62 to 1.98 V and -40 to 125 C. A res_high_po divider with a transmission-gate trim tree feeds
a limited-swing PMOS preamp, whose gain lets a decision stage with hysteresis switch quickly on a few
millivolts at the rail. The reference (0.6 V) and the bias current (10 uA) come from outside. A
successive-approximation FSM in SystemVerilog finds the trim code with the rail held at 0.950 V.

All five analog blocks are first-cut schematics. No block is drawn yet, and the real-number model, the
logic benches, the flow run and the datasheet are still to come (see `signoff/pending`).

```
          ┌──────────────┐ tap  ┌────────┐ outp ┌──────────┐ cmp ┌────────┐
 rail ───►│ divider      │─────►│ preamp │─────►│ decision │────►│ buffer │──► uv
          │ res_high_po  │      │        │ outn │ hyst.    │     └────────┘
          │ 5-bit tree   │ vref►│        │─────►│ preset   │◄── preset
          └──────▲───────┘      └───▲────┘      └────▲─────┘
                 │ trim[4:0]        │ pbias, nbias    │ pbias, en
                 │              ┌───┴─────────────────┴┐
                 │              │ bias mirror          │◄── ibias (10 uA), en
                 │              └──────────────────────┘
          trim FSM (RTL): clk rst_n start uv ──► trim[4:0] preset done range_error
```

## Results

Schematic figures at the typical corner (tt, 1.8 V, 27 C), each from
`signoff sim signoff/uvmon.toml BENCH --corner tt` on the schematics of this tree.

| Row | Limit | tt | Bench | Status |
|---|---|---|---|---|
| trim (threshold the FSM ends on) | 0.945 to 0.955 V | 0.9524 V, code 15 | monitor | met, schematic |
| function_tt (errors at the checkpoints) | 0 | 0 | monitor | met, schematic |
| threshold (trimmed at 27 C and 1.8 V, held over supply and temperature) | 0.9405 to 0.9595 V | 0.9500 to 0.9548 V | threshold | met, schematic |
| supply_current | at most 70 uA | 50.1 uA | supply | met, schematic |
| delay (+50 mV to -10 mV about the trip) | at most 40 ns | 18.0 ns | delay | met, schematic |
| delay_stretch | at most 15 ns | 18.0 ns | delay | missed, schematic (stretch, gates nothing) |
| delay_high_rail (from 1.10 V) | at most 40 ns | 21.0 ns | delay | met, schematic |
| hysteresis | 9 to 21 mV | 13.5 mV | hysteresis | met, schematic |
| hysteresis_mismatch (20 samples) | 9 to 21 mV | 11.7 to 15.8 mV | hysteresis | met, schematic |
| preamp_gain | at least 1.5 | 1.87 | preamp | met, schematic |
| divider_settling (tap at code 16) | at most 3 ns | 0.49 ns | divider_tap | met, schematic |
| divider_step | 2.25 to 2.75 mV | 2.59 mV | divider | met, schematic |
| divider_range_high (trip at code 0) | at least 0.985 V | 0.9931 V | divider | met, schematic |
| divider_range_low (trip at code 31) | at most 0.915 V | 0.9128 V | divider | met, schematic |
| disable (`uv` with `en` low) | at least 1.5 V | 1.80 V | decision | met, schematic |
| preset (`uv` with preset high, rail low) | at most 0.1 V | 0.000 V | decision | met, schematic |
| preset_release (`uv` after preset, rail low) | at least 1.5 V | 1.80 V | decision | met, schematic |

Schematic figures at the other corners, each from one `signoff sim signoff/uvmon.toml BENCH --corner
CORNER` on the schematics of this tree. `signoff run` repeats them all in CI.

| Figure | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| delay (ns) | 17.9 | 20.1 | 21.3 |
| delay from 1.10 V (ns) | 19.8 | 22.9 | 25.8 |
| hysteresis (mV) | 10.2 | 16.6 | 19.3 |
| monitor errors, trimmed trip (V) | 0, 0.9505 | 0, 0.9507 | 0, 0.9520 |

Whole circuit at tt: `en` and `start` rise together at 1 us, the FSM trims with the rail at 0.950 V,
then the rail rises, drops to 10 mV below the trimmed trip and recovers.

![monitor at tt](doc/monitor_tt.png)

The plot is drawn by `doc/plot_monitor.py` from the `monitor_wave.txt` that the monitor bench writes in
its run folder. It needs matplotlib, which comes from PyPI and is used for plots only.

## Use

| Port | Direction | Function |
|---|---|---|
| rail | analog in | monitored rail, about 20 uA into the divider |
| vref | analog in | 0.6 V reference |
| ibias | current in | 10 uA bias |
| en | digital in | 1 enables, 0 turns the currents off and forces `uv` to 1 |
| trim0 to trim4 | digital in | trim code, higher codes give a lower falling trip |
| preset | digital in | 1 holds the decision stage in the rail-good state |
| uv | digital out | 1 when the rail is below the trip |
| vdd, vss | supply | 1.62 to 1.98 V |

## Set-up

The machine must have ngspice with d_cosim, Icarus Verilog, Yosys with read_slang, the SKY130 kit under
`PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. While rows are pending it ends on SIGNOFF OPEN.

```
make monitor    # whole circuit with the trim FSM at tt
make check      # FSM build, synthesis check, tests of the measurements, signoff run
```

`bash .ci/run` is what CI runs. It also prints the CPU seconds of one simulation of each bench at tt
(`make cpu-times`) and the pending list.

| Bench | CPU seconds at tt | Simulations |
|---|---|---|
| threshold | 34.6 | four, one at each end of supply and temperature |
| monitor | 31.7 | three |
| delay | 17.3 | one |
| preamp | 15.5 | one |
| divider | 14.9 | one |
| hysteresis | 11.6 | one |
| divider_tap | 8.0 | one |
| decision | 4.0 | one |
| supply | 2.1 | one |

These seconds were printed by `make cpu-times` in the CI run (`bash .ci/run` on a clean clone) of commit
b1ea68a, which runs the nine benches eight at a time on 8 cores. In that run `signoff run` took 97 s for
its spec check, and the whole CI run less than 5 minutes.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit for each block, and the top `uvmon.spice` |
| `rtl/` | trim FSM |
| `benches/` | ngspice benches, the trip and trim searches, the command benches' scripts |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests of the measurement scripts and searches |
| `tools/` | generator of the divider netlist |
| `doc/` | design review, design notes, plots |
