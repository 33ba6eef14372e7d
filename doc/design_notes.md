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
- **Hysteresis left its window at the crossings.** The first stage steered its hysteresis current inside
  the decision stage, so the preamp's gain (1.67 to 2.20 over the corners) divided it on its way to the
  rail. It read 8.59 mV at ss, -40 C and 1.98 V and 19.9 mV at ff, 125 C and 1.62 V. The current now
  goes onto the preamp output that holds the decided state, where it stands for 2 Ih/gm of the preamp
  pair at the tap and the preamp's gain drops out. The crossings now read 10.35 to 18.16 mV.
- **Hysteresis 2 mV low at ff_cold.** The switch on the rail-bad side was gated by the gain stage's own
  output, which turned the current off part-way through a decision. Both switches are driven from
  full-swing inverters.
- **Rail-good pulse on enable.** With the rail 20 mV below the trip, `uv` fell for 33 to 57 ns about
  28 ns after `en` rose. The preamp's tail kicks the tap by about 100 mV as it turns on, and the
  preamp's outputs take about 0.4 us to settle. Without blanking ss_hot still glitched 123 to 136 ns
  after `en`. A timer now holds the gain stage at rail-bad for 0.36 to 0.50 us (bench `enable`).
- **The preamp bench read a gain of 0.107 at ss_cold.** The steered current closed a loop round the
  preamp through the decision stage. The bench holds the decision stage in preset.
- **Tail headroom at ss_cold.** The preamp's outputs sit at 0.67 V there, and a 5T stage with an 80 um
  pair left its tail 0.099 V and 93.8 % of its saturated current. A 120 um pair at L = 0.15 um and bias
  units of L = 1 um leave 0.116 V and 96 %.

### Delay against the stretch row

The stretch row asks 15 ns at every corner. The rebuilt stage gives 13.3 (tt), 12.8 (ss_cold), 18.0
(ss_hot) and 16.3 ns (ff_hot) on the schematics, each from `signoff sim signoff/uvmon.toml delay
--corner CORNER`. These attempts were made and undone where they cost another row:

1. A 5T decision stage with an 80 um pair gave 12.5 to 17.6 ns, but its tail had 0.099 V at ss_cold.
2. Preamp loads of W 6 um and L 0.5 um lowered the common mode and gave the tail 0.122 V, but the
   preamp's gain fell to 1.26 at ff_hot.
3. A pair of 160 um a side gave 0.13 V of tail but 18.9 and 26.8 ns, from its own capacitance.
4. Bias units of W 16 um gave 95.7 % of saturated tail current and 1.5 ns more delay.
5. A lower threshold of the gain stage gave no speed and moved the trip up by 6 to 11.5 mV.
6. Longer mirror devices (L 1 and 2 um) were slower.
7. A decision tail of 25 uA gave 12.1 to 16.8 ns, but 94.7 % of saturated tail current at ss_cold and
   62.35 uA of supply current, against the 63 uA that keeps 10 % margin.
8. A preamp tail of 25 uA with four bleed fingers a side was kept, with 13.5 and 18.3 ns.

The hot corners are limited by the gain stage's single bias unit charging `decide`, and a larger unit
costs tail headroom or supply current, so the row stays missed and is recorded.

## Trip search

- **A step read a false hysteresis at ss_cold.** With each level reached by a 1 ns step of about 100 mV,
  the hysteresis bench read 6.4 mV at ss_cold, where a slow triangle on the preamp and decision stage
  gives 6.5 mV at the tap, or 10.4 mV at the rail. The divider's compensation overshoots a large step by
  1 to 2 % with high passives, and the fast decision stage flips on the overshoot, so the falling trip
  read high and the rising trip low. Each level is now reached by a 1 us ramp and then held for 3 us,
  and ss_cold reads 10.2 mV.

## Open points

- The untrimmed falling trip has about 5.3 to 6.2 mV sigma at the rail (20 mismatch samples of bench
  `threshold` over the corners), against the 5 mV budgeted. The trim range of +43/-37 mV still holds
  more than five sigma.
- The hysteresis still spreads 1.76 to 1 over the crossings, from the weak-inversion factor of absolute
  temperature, and has a sigma of 0.21 to 0.27 mV over mismatch.
