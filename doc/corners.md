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

Figures of the run of `make crossings` on commit deade2e, the monitor before the window, which was not
repeated on the window. Each row's own `at` values (supply, temperature, bias current and trim code)
run at every crossing as well, and the least or greatest of them is given where it is the worst.

| Figure (row, limit) | ss_cold_high_vdd | ff_hot_low_vdd | ff_cold | ss_cold_low_rc | ss_hot_high_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| tap time constant, ns (divider_settling, at most 3) | 0.16 | 0.16 | 0.16 | 0.16 | 0.16 | 0.16 |
| tap's first-edge error at codes 0, 16 and 31, % | -0.06, -0.90, -1.86 | -1.05, -1.25, -1.99 | -1.37, -1.49, -2.67 | -0.32, -1.57, -2.60 | 0.00, 0.15, -0.20 | -0.86, -0.41, -1.05 |
| preamp gain (preamp_gain, at least 1.5) | 2.15 | 1.56 | 1.81 | 2.18 | 1.85 | 1.56 |
| preamp tail against saturated, least of 9, 10 and 11 uA (preamp_tail, preamp_tail_bias, at least 0.95) | 1.000 | 0.999 | 1.000 | 0.969 | 1.001 | 0.993 |
| decision tail against saturated, least of 9, 10 and 11 uA (decision_tail, decision_tail_bias, at least 0.95) | 1.000 | 0.997 | 1.000 | 0.964 | 0.999 | 0.988 |
| delay at 10 mV, ns (delay, delay_stretch, at most 40 and 15) | 8.04 | 11.06 | 7.79 | 8.56 | 11.08 | 11.01 |
| delay at 10 mV with 9 uA of bias, ns (delay_low_bias, at most 40) | 8.79 | 12.05 | 8.54 | 9.31 | 12.14 | 12.03 |
| delay at 10 mV at codes 0 and 31 with 9 uA, ns (delay_end_codes, at most 15) | 9.04, 8.79 | 12.44, 12.14 | 8.79, 8.58 | 9.50, 9.33 | 12.54, 12.04 | 12.52, 12.03 |
| delay from 1.10 V, ns (delay_high_rail, at most 40) | 8.82 | 12.80 | 9.05 | 10.10 | 12.27 | 11.88 |
| delay from 1.10 V at codes 0 and 31 with 9 uA, ns (delay_high_rail_end_codes, at most 40) | 9.97 to 10.29 | 13.79 to 15.08 | 9.79 to 10.82 | 10.59 to 12.31 | 13.62 to 13.73 | 13.53 to 13.71 |
| hysteresis, mV (hysteresis, 9 to 21) | 10.74 | 18.36 | 10.35 | 11.72 | 18.36 | 17.58 |
| hysteresis, least and greatest over the rows' supply, temperature, bias and code values, mV (9 to 21) | 10.55 to 18.36 | 9.96 to 19.15 | 9.96 to 18.36 | 10.55 to 18.75 | 10.55 to 19.14 | 10.16 to 18.36 |
| supply steps that flip `uv` (supply_step, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| largest kick of the tap in a supply step, mV | 2.42 | 2.89 | 3.15 | 2.76 | 2.16 | 2.46 |
| preset releases inside the band that end on the wrong side (preset_in_band, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| lowest `uv` after `en`, share of supply, 9 to 11 uA (enable_low_rail, enable_low_rail_bias, at least 0.5) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| `en` to `uv` falling, 9, 10 and 11 uA, ns (wake, wake_bias, at most 750) | 429 to 514 | 398 to 476 | 430 to 515 | 354 to 422 | 397 to 475 | 473 to 566 |
| cases off the state after `en` (enable_state, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current through the blanking with `preset` held, uA | 47.9 | 54.2 | 52.0 | 42.2 | 50.5 | 64.3 |
| `uv` with `en` low, V (disable, at least 1.5) | 1.98 | 1.62 | 1.98 | 1.62 | 1.62 | 1.98 |
| `uv` in preset, V (preset, at most 0.1) | -0.001 | -0.001 | 0.000 | 0.000 | 0.000 | 0.001 |
| `uv` after preset, V (preset_release, at least 1.5) | 1.97 | 1.63 | 1.99 | 1.62 | 1.61 | 1.99 |

Every row holds at every crossing, the stretch row of delay and the end codes included. The slowest
case is ss_hot_high_rc, with 12.54 ns at code 0 and 9 uA, and the longest wake-up 566 ns at
ff_hot_high_rc with 9 uA. The narrowest hysteresis is 9.96 mV at code 31 at ff, -40 C and 1.98 V (the
ff_cold crossing, and the same supply and temperature run at ff_hot_low_vdd).

## Hysteresis over mismatch where it is narrowest

`make hysteresis-mismatch` on commit 829474e, whose decision stage and preamp are those of deade2e,
ran 20 mismatch samples of the hysteresis at ff_cold (ff, 1.98 V, -40 C, low passives), extracted, at
code 31 and at code 16. At code 31 they read 9.57 to 10.35 mV, against 9.96 mV without mismatch, and at
code 16 9.76 to 10.74 mV. Every sample holds 9 to 21 mV, the closest 0.57 mV above 9 mV. The first cut of
the fast chain had read 8.82 and 8.90 mV in 2 of 10 samples at code 30 there (design review, R30).

## Overvoltage hysteresis over mismatch at its ends

`make ov-hysteresis-mismatch` on commit 76527cd ran the bench `ov_hysteresis` with 20 mismatch
samples at the overvoltage channel's end codes at ff, -40 C, 1.98 V (ff_cold) and at ss_hot, where its
hysteresis is narrowest and widest (extracted, outside CI). Both rows of `benches/crossings.toml` miss
the 9 to 21 mV window in a few samples. They stand in `signoff/pending`.

| Samples (mV) | Code 0 | Code 31 |
|---|---|---|
| ff_cold, least to greatest, mean, sigma | 9.34 to 12.94, 11.13, 0.83 | 8.73 to 12.32, 10.36, 0.79 |
| ss_hot, least to greatest, mean, sigma | 17.34 to 21.88, 19.56, 0.98 | 16.52 to 20.52, 18.36, 0.89 |

The same run read the channel without mismatch at ff_cold: 10.73 mV at code 16, 11.13 and 10.33 mV
at codes 0 and 31, and rising trips of 1.0887 V at code 0 and 1.0073 V at code 31. The undervoltage
channel's hysteresis spreads with a sigma of about 0.3 mV (200 samples at tt on the monitor before the
window), because its preamp and decision stage share one bias line. The overvoltage channel's two
lines (design review, R35) each hang on one PMOS unit fed by one NMOS copy, and the ratio of their
currents sets its hysteresis. Larger devices for those two lines were tried and are in the design
notes. The overvoltage benches were not run at the six crossings of the table above.

## Failures and what holds them

- **Divider settling at ss_hot with low passives.** The first run read a tap time constant of 25.6 ns
  there. The code-16 step ended 0.15 mV below the trip, the free decision stage flipped 60 ns later,
  and its kickback through the preamp moved the tap by 5 % of the step. The bench holds the decision
  stage in preset, and ss_hot now has low passives in every row of CI.
- **Hysteresis at ss, -40 C and 1.98 V.** The first decision stage read 8.59 mV there. The rows
  `hysteresis_cold_high_supply` and `hysteresis_fast_crossings` hold the supply and temperature
  crossings at every corner in CI.
- **Hysteresis at ff_cold under mismatch.** With the fast chain's schematics, 20 mismatch samples at
  ff_cold gave a least hysteresis of 9.18 mV and a sigma of 7.13 mV on the untrimmed trip (design
  review, R25), and on the extracted core 9.15 mV at code 31 without mismatch (R30). The hysteresis
  current went up by a ninth, and `make hysteresis-mismatch` holds the case outside CI. No row of CI
  runs mismatch at a crossing.
