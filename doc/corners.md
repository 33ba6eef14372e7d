# Corners and crossings

Every row of the monitor runs at the four locked corners (tt, ss_cold, ss_hot and ff_hot). The
specification's ranges also allow the crossings below, which we run once outside CI with the shortest
bench of each block:

```
make crossings
```

This is `signoff sim benches/crossings.toml divider_tap preamp decision delay hysteresis enable
supply_step --corner <the six crossings> --samples 0`, where `benches/crossings.toml` adds the six
corners to the monitor's configuration. The preamp, the decision stage and the buffer are extracted, as in every row
of the monitor.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high_vdd | ss | 1.98 V | -40 C | high |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ss_hot_high_rc | ss | 1.62 V | 125 C | high |
| ff_hot_high_rc | ff | 1.98 V | 125 C | high |

ss_hot runs with low passives in every row of CI, because low passives were its slowest case, so the
crossing at ss and 125 C takes high passives here.

## Results

Figures of the run of `make crossings` on commit 24076c4. Each row's own `at` values (supply,
temperature and bias current) run at every crossing as well, and the least or greatest of them is
given where it is the worst.

| Figure (row, limit) | ss_cold_high_vdd | ff_hot_low_vdd | ff_cold | ss_cold_low_rc | ss_hot_high_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| tap time constant, ns (divider_settling, at most 3) | 0.16 | 0.16 | 0.16 | 0.16 | 0.16 | 0.16 |
| preamp gain (preamp_gain, at least 1.5) | 2.16 | 1.57 | 1.82 | 2.19 | 1.86 | 1.57 |
| preamp tail against saturated, least of 9, 10 and 11 uA (preamp_tail, preamp_tail_bias, at least 0.95) | 1.000 | 0.999 | 1.000 | 0.969 | 1.000 | 0.993 |
| decision tail against saturated, least of 9, 10 and 11 uA (decision_tail, decision_tail_bias, at least 0.95) | 1.000 | 0.997 | 1.000 | 0.965 | 0.999 | 0.988 |
| delay at 10 mV, ns (delay, delay_stretch, at most 40 and 15) | 8.53 | 12.03 | 8.78 | 9.25 | 11.57 | 11.78 |
| delay at 10 mV with 9 uA of bias, ns (delay_low_bias, at most 40) | 9.29 | 13.15 | 9.53 | 10.06 | 12.59 | 12.92 |
| delay from 1.10 V, ns (delay_high_rail, at most 40) | 10.30 | 15.38 | 11.53 | 13.12 | 13.94 | 13.61 |
| hysteresis, mV (hysteresis, 9 to 21) | 9.96 | 16.60 | 9.38 | 10.74 | 16.80 | 16.02 |
| hysteresis, least and greatest over the rows' supply, temperature and bias values, mV (9 to 21) | 9.96 to 16.80 | 9.38 to 16.80 | 9.38 to 16.60 | 9.96 to 16.80 | 9.96 to 16.99 | 9.38 to 16.60 |
| supply steps that flip `uv` (supply_step, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| largest kick of the tap in a supply step, mV | 2.51 | 3.01 | 3.27 | 2.88 | 2.25 | 2.56 |
| preset releases inside the band that end on the wrong side (preset_in_band, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| lowest `uv` after `en`, share of supply (enable_low_rail, at least 0.5) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| wake-up after `en`, ns | 461 | 428 | 463 | 378 | 427 | 510 |
| `uv` with `en` low, V (disable, at least 1.5) | 1.98 | 1.62 | 1.98 | 1.62 | 1.62 | 1.98 |
| `uv` in preset, V (preset, at most 0.1) | -0.001 | 0.001 | 0.000 | 0.000 | 0.000 | 0.001 |
| `uv` after preset, V (preset_release, at least 1.5) | 1.97 | 1.62 | 1.97 | 1.62 | 1.62 | 1.98 |

Every row holds at every crossing, the stretch row of delay included. The slowest case is
ff_hot_low_vdd, with 12.0 ns at 10 mV and 15.4 ns from 1.10 V. The tap time constant reads the
divider bench's resolution of 0.16 ns everywhere, because the tap's capacitive divider carries the
edge. The narrowest hysteresis is 9.38 mV at ff, -40 C and 1.98 V (ff_cold), about two steps of the
trip search above the limit.

## Failures and what holds them

- **Divider settling at ss_hot with low passives.** The first run read a tap time constant of 25.6 ns
  there. The code-16 step ended 0.15 mV below the trip, the free decision stage flipped 60 ns later,
  and its kickback through the preamp moved the tap by 5 % of the step. The bench holds the decision
  stage in preset, and ss_hot now has low passives in every row of CI.
- **Hysteresis at ss, -40 C and 1.98 V.** The first decision stage read 8.59 mV there. The rows
  `hysteresis_cold_high_supply` and `hysteresis_fast_crossings` hold the supply and temperature
  crossings at every corner in CI.
- **Hysteresis at ff_cold under mismatch.** With the fast chain's schematics, 20 mismatch samples at
  ff_cold gave a least hysteresis of 9.18 mV and a sigma of 7.13 mV on the untrimmed trip. No row runs
  mismatch at a crossing (design review, R25).
