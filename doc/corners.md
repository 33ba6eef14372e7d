# Corners and crossings

Every row of the monitor runs at the four locked corners (tt, ss_cold, ss_hot and ff_hot). The
specification's ranges also allow the crossings below, which we run once outside CI with the shortest
bench of each block:

```
make crossings
```

This is `signoff sim benches/crossings.toml divider_tap preamp decision delay hysteresis enable
--corner <the six crossings> --samples 0`, where `benches/crossings.toml` adds the six corners to the
monitor's configuration. The preamp, the decision stage and the buffer are extracted, as in every row
of the monitor.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high_vdd | ss | 1.98 V | -40 C | high |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ff_hot_high_rc | ff | 1.98 V | 125 C | high |

## Results

Figures of the run of `make crossings` on commit eae030f.

| Figure (row, limit) | ss_cold_high_vdd | ff_hot_low_vdd | ff_cold | ss_cold_low_rc | ss_hot_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| tap time constant, ns (divider_settling, at most 3) | 0.49 | 1.03 | 0.60 | 1.90 | 1.68 | 0.49 |
| preamp gain (preamp_gain, at least 1.5) | 2.38 | 1.81 | 2.00 | 2.40 | 2.16 | 1.81 |
| preamp tail against saturated (preamp_tail, at least 0.95) | 1.000 | 0.999 | 1.000 | 0.977 | 1.000 | 0.992 |
| decision tail against saturated (decision_tail, at least 0.95) | 1.000 | 0.997 | 1.000 | 0.960 | 1.000 | 0.989 |
| delay at 10 mV, ns (delay, at most 40) | 15.4 | 21.8 | 14.3 | 19.4 | 26.1 | 19.8 |
| delay from 1.10 V, ns (delay_high_rail, at most 40) | 17.6 | 28.4 | 18.5 | 27.0 | 34.3 | 22.5 |
| hysteresis, mV (hysteresis, 9 to 21) | 10.35 | 18.16 | 10.16 | 10.94 | 17.58 | 17.97 |
| lowest `uv` after `en`, share of supply (enable_low_rail, at least 0.5) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| wake-up after `en`, ns | 444 | 414 | 446 | 357 | 412 | 497 |
| `uv` with `en` low, V (disable, at least 1.5) | 1.98 | 1.62 | 1.98 | 1.62 | 1.62 | 1.98 |
| `uv` in preset, V (preset, at most 0.1) | -0.001 | 0.000 | 0.000 | 0.000 | 0.000 | 0.002 |
| `uv` after preset, V (preset_release, at least 1.5) | 1.98 | 1.62 | 1.99 | 1.62 | 1.62 | 1.98 |

Every row holds at every crossing. The stretch row of delay (15 ns) is missed at five of the six, and
met only at ff_cold (14.3 ns). The slowest case is ss_hot_low_rc, where the step from 1.10 V takes 34.3 ns of the
40 ns allowed.

## Failures and what holds them

- **Divider settling at ss_hot_low_rc.** The first run read a tap time constant of 25.6 ns there. The
  code-16 step ended 0.15 mV below the trip, the free decision stage flipped 60 ns later, and its
  kickback through the preamp moved the tap by 5 % of the step. The bench now holds the decision stage
  in preset, and reads 1.68 ns. The fix is in the bench, which runs at every locked corner under the
  row `divider_settling`. No row holds this crossing itself, because a row's `at` sets the deck's
  parameters and not a corner's passives, so it stands in `signoff/pending`.
- **Hysteresis at ss, -40 C and 1.98 V.** The first decision stage read 8.59 mV there. The rows
  `hysteresis_cold_high_supply` and `hysteresis_fast_crossings` hold the supply and temperature
  crossings at every corner in CI.
