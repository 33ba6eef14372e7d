# Design notes

Short notes on what failed during design, why, and what fixed it. Figures are from schematic runs of
`signoff sim` on the bench named in each note.

## Divider

- **Tap far slower than planned.** With 1 um switches and no compensation the tap took 11.3 ns to 63 %
  at ss_hot (bench `divider_tap` with a 60 fF stand-in on the tap). The 31 unselected branches stay on
  the fine string through their own on-switches and add about 150 fF of junctions, and the tap load
  charges through the fine string's 24 kOhm and five switches. The plan counted only the selected path.
  A linear model showed that even a stiff string leaves about 6 ns, so wider switches or narrower units
  could not reach 3 ns. Fixed with MIM capacitors from the rail into the fine string and onto the tap,
  which carry the step at about the tap ratio, and narrow first-level switches.
- **One capacitor on the main string was not enough.** 330 fF from the rail to the top of the fine
  string gave 8.0 ns, because the lag sits inside the fine string and at the tap.
- **One capacitor at the middle tap favoured code 16.** Codes 0 and 31 kept about 2 ns and up to 10 ns to
  5 %, and code 16 overshot by 4 to 6 % with high passives. Splitting it between fine taps 8 and 24
  fixed both.
- **Ringing in the divider bench.** The trapezoidal rule rang by 300 uV on the stiff rail node and
  spoilt the mux error figure. The bench uses Gear integration.
- **Tap overshoot with the real load.** The tap capacitor had been sized as 1.68 times a 73 fF stand-in
  load. On the real preamp and mux junctions, about 53 fF, the tap overshot a 10 mV step by 4 % at code
  16 and 8 % at code 0 at ss_hot, and code 0 took 6.1 ns to settle within 5 % (bench `divider_tap`).
  The capacitor was resized to 1.68 times 53 fF (6.6 um square), which leaves 1.1 % and 1.4 %.
- **Recovery after a code change.** The compensation capacitors recharge through the string with about
  20 ns, so the bench holds each code for 150 ns. The trim search's 200 ns of preset covers this.

## Preamp and bias

- **Gain of 1.09 to 1.54.** With a half bleed and L = 0.15 the pair's output conductance is about 20 % of
  the load's gm and its gm/Id only 11 to 20 /V. Fixed with L = 0.16 and a bleed of about two thirds of
  the side current, which is safe only because of the floor node below.
- **L = 0.18 starved the tail at ss_cold.** Vsg rose 75 mV and left 0.11 V for the tail, which went into
  triode at 16.5 uA. L = 0.16 leaves 0.155 V.
- **A bleed to ground collapsed the weak output.** At a 75 % bleed a high rail pulled the starved output
  to 0.04 to 0.24 V, and a step from a high rail cost 2 to 6 ns more at the preamp. The bleed now returns
  to a floor node held by a wide NMOS diode, so the starved output stops about 0.1 V below the common
  mode.
- **A resistor floor did not track.** A res_high_po floor left 0.2 V of margin hot and 0.33 V cold, and
  ss_cold still lost 5.5 ns. The floor is a diode of the load's own type at a tenth of its density.
- **The floor costs gain.** The bleed runs at about 0.12 V drain-source, so A1 is 1.87 at tt against
  about 2.7 with a grounded bleed, and a 2/2 bleed finger brought ff_hot down to 1.3. A 4/1 finger
  holds 1.67 there.

## Decision stage

- **Hysteresis 30 % high.** A third of a bias unit steered onto the holding side gave 17.6 mV at the
  rail at tt (`signoff sim signoff/uvmon.toml hysteresis --corner tt`), because the pair's gm/Id at 5 uA
  is lower than the 18 /V assumed. Four units in series, a quarter of a unit, gave 13.5 mV.

## Trip search

- **A step read a false hysteresis at ss_cold.** With each level reached by a 1 ns step of about 100 mV,
  the hysteresis bench read 6.4 mV at ss_cold, where a slow triangle on the preamp and decision stage
  gives 6.5 mV at the tap, or 10.4 mV at the rail. The divider's compensation overshoots a large step by
  1 to 2 % with high passives, and the fast decision stage flips on the overshoot, so the falling trip
  read high and the rising trip low. Each level is now reached by a 1 us ramp and then held for 3 us,
  and ss_cold reads 10.2 mV.

## Open points

- The untrimmed falling trip has 7.0 mV sigma at the rail at tt (20 mismatch samples of bench
  `hysteresis`), against the 5 mV budgeted. The decision stage's diode mirrors add more than planned.
  The trim range of +43/-37 mV still holds more than five sigma.
- The hysteresis has 1.0 mV sigma over mismatch. At ss_cold, where it is 10.2 mV, 2 of 20 samples read
  8.4 mV (`signoff sim ... hysteresis --corner ss_cold` with its samples). The row for mismatch samples
  runs at typical, where all 20 lie within 11.7 to 15.8 mV.
- The decision tail keeps about 0.08 V at ss_cold, because the preamp's outputs sit at 0.67 V there.
  The stage still works, with its current down from 20 uA to 17 uA (bench `decision`).
