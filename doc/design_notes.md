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
- **Code 31 out of range after the fast chain.** The new preamp and decision stage moved the
  untrimmed trips up by about 2 mV, and code 31 tripped at 0.9153 V at ss_cold against the 0.915 V of
  row `divider_range_low` (`signoff sim signoff/uvmon.toml ... --schematic` on commit 3404c44). The
  groups above the fine string went from a quarter and an eighth of a unit to a quarter and a
  sixteenth, which lowers every trip by about 3 mV and leaves 0.9122 V at code 31 and 0.9899 V at
  code 0 at their worst corners.
- **The tap's first edge did not follow the code.** The MIM from the rail onto the tap and the floor
  MIM gave the tap one capacitive share of the rail, about 0.611, while the string's ratio runs from
  0.602 at code 0 to 0.655 at code 31. The tap's first move on a rail step was +1.2, -2.8 and -6.6 %
  of its final move at codes 0, 16 and 31 (tt, bench `divider_tap`, first-edge figures), and the rest
  settled through the mux in 15 to 30 ns, so the delay at 10 mV with 9 uA of bias read 14.55 ns at
  code 31 at ss_hot against 13.29 ns at code 16 (extracted core, `signoff sim signoff/uvmon.toml delay`
  on commit 158c626). Trim bits 4, 3 and 2 now switch the lower plates of three MIMs on the tap
  between the rail and vss, so the share follows the code in groups of four codes. The first edge is
  then -0.2, -0.3 and -0.9 % at tt and within -1.7 to +0.3 % at the four corners. A first cut with
  the switched capacitors sized from the nominal parasitics read -1.4 % at code 31 at tt, and they
  were enlarged by a tenth in area.
- **Switched plates on vss kicked the tap.** The first cut of the switched tap capacitors put an
  unselected plate on vss. A code change on an enabled monitor then moved each switched plate by the
  whole rail, four codes' worth of charge at a boundary of four codes, and more while bit 4 had
  switched and bits 3 and 2 had not. From 15 to 16 and back with the rail 3 mV above code 15's
  trip, the tap dipped 9.5 mV at tt and 23.6 mV at ss_cold, and `uv` rose and stayed up (bench
  `trim_change` on that cut). An unselected plate now sits on a quiet copy of the rail, the rail
  through about 95 kOhm onto about 1.7 pF of NMOS gate, so every plate stays at the rail's DC level
  and the tap moves by the code's own step, 1.63 mV at tt.
- **A tail from the quiet node.** With a 17.4 um tap capacitor and a quiet node of about 160 ns, a
  rail drop in 1 ns from 1.10 V to 2 mV above the falling trip latched `uv` at code 8 at ss_cold,
  and at code 0 a 1 us rail ramp released `uv` 3 to 5 mV below the rising trip there. After a large
  step the quiet node follows the rail for some hundreds of ns and drags the tap through the
  unselected plates while the string pulls it back, a tail of 1 to 2 mV at the rail that the
  first-edge figure, read against the tap 78 ns after the edge, did not see. The high MIM corner
  adds about 0.8 % of share at ss_cold as well. The quiet resistor is now 1000 um long, about
  1.6 us, and the tap capacitor 17.2 um. The same cases then hold (review decks at ss_cold, not in
  CI), and bench `trim_change` drops the rail from 1.10 V to 2 mV above code 8's trip at every corner,
  which flagged at ss_cold with the 160 ns node. The divider bench now reads the first edge and the
  tail at 100 and 300 ns against the tap's DC share of the new rail, from a settled start at each
  code. The delay at 10 mV rose by about 0.2 ns.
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
- **Supply current read in the lightest state.** The supply bench read the rail-good state, 60.4 uA
  at tt. With the rail at 0.90 V it was 64.3 uA and in preset 65.3 uA, over the 63 uA of row
  `supply_current_margin`, and at 11 uA of bias 70.6 and 71.8 uA, over the specification's 70 uA
  (bench `supply`, extracted core, commit 158c626). The gain stage's reference branch carried 5 uA
  in every state, and with the rail bad its load ran saturated into the gain device. In preset the
  pull-up `xpresetup` fought the gain device, whose gate sat at the balance. The reference branch
  now runs at half the diode current into a 1:2 PMOS mirror, and preset opens the gain device's
  source instead of pulling `decide` up, which gives 57.3, 60.9 and 55.9 uA.
- **Preset lost at ss_cold and after the blanking at ss_hot.** On the schematics at ss_cold the old
  pull-up did not hold `uv` at 0 in preset with the rail at 0.90 V, and at ss_hot with preset held
  through the blanking `uv` never fell after it (benches `supply` and `enable`, commit 158c626). With
  preset held through the blanking `xpresetup` also fought the blanking pull-down, 137 to 301 uA over
  the corners for about 0.4 us. Preset now has no pull-up of its own, so the blanking's pull-down
  works against the load's 5 uA alone and wins whatever the devices' strengths, and after the
  blanking nothing opposes the load.
- **Cost of the lighter gain stage.** On the schematics at ss_hot, code 31 and 9 uA the half-current
  reference added 0.22 ns and a 1 um source switch 0.19 ns to the delay of 10.61 ns, because the gain
  device carries tens of uA while it pulls `decide` down. The switch is 2 um wide, and the switched
  tap capacitors took more than that off.
- **Hysteresis centred in its window.** Over the corners, the fast cold crossing and codes 0 and 31 the
  hysteresis ran from 9.18 mV (ff, -40 C, 1.98 V, code 31) to 17.78 mV (ss_hot, code 0), extracted,
  and mismatch moved it by about 0.4 mV. It is fixed at the tap, so the rail sees it divided by the
  code's ratio, 4 % less at code 31 than at code 16. The steered current went from two fifths to
  four ninths of a unit, a stack of four levels of two units and one level of four, which gives
  10.35 to 19.93 mV on the schematics.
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

9. On the extracted core the delay rose to 20.0 (tt) and 26.75 ns (ss_hot). A second layout of the
   decision stage cut the wiring on `stage`, `diode` and `decide` (see Layout) and gave 17.6 (tt),
   16.9 (ss_cold), 23.3 (ss_hot) and 22.1 ns (ff_hot) in `signoff run signoff/uvmon.toml` on commit
   d4a2fb3.

The hot corners were limited by the gain stage's single bias unit charging `decide`, and a larger
unit cost tail headroom or supply current, so the row stayed missed after these nine attempts. The
chain of the next section meets it.

### A fast preamp again

On the extracted core the preamp took 5.7 to 8.9 ns of the delay and the decision stage 10.8 to
16.2 ns, because the 120 um decision pair and its wiring loaded the preamp's outputs and its drains
were the slow `stage` and `diode` nodes. The chain was rebuilt around a small decision stage: a 60 um
pair at 10 uA, a clamp that keeps `stage` near `diode` while the rail is good, and a gain stage that
compares `stage` with `diode` through a second mirror. The preamp's tail went to 30 uA. Figures
below are from `signoff sim signoff/uvmon.toml delay decision preamp supply --schematic` on scratch
copies that carried wire estimates of 30 fF on each preamp output, 12 fF on `stage` and `diode` and
6 fF on `decide`, in the order tt, ss_cold, ss_hot and ff_hot.

10. A 45 um pair with the gain stage at 2.5 uA gave 11.0, 9.8, 15.3 and 13.8 ns, but 0.950 of the
    saturated tail current at ss_cold, so no margin at 11 uA of bias.
11. A 60 um pair gave 0.964 of tail current and 11.8, 10.4, 16.3 and 14.8 ns.
12. Preamp loads of W 6 um lowered the common mode and gave 0.968, but the preamp's gain fell to
    1.47 at ff_hot. Undone.
13. A denser clamp reference or twice the clamp width left the delay within 0.3 ns. Without the
    clamp ss_hot took 18.6 ns against 12.7 ns, because `stage` started from ground.
14. The gain stage at 5 uA instead of 2.5 uA took 2.4 ns off the decision stage at ss_hot (12.7 ns)
    for 3.6 uA of supply current (59.8 uA at tt).
15. A low-threshold pair (pfet_01v8_lvt, L 0.35 um) held its tail in saturation even at 11 uA, but at
    ff_hot its trip moved up by 10 mV and the delay rose to 22 ns. Undone.
16. The kept chain combines 11 and 14 with preamp loads of W 5 um and the denser clamp reference:
    10.2, 8.9, 13.5 and 12.5 ns, 60.5 uA at tt, and 0.972 of tail current at ss_cold (0.9645 at
    11 uA). Its split at ss_hot is 0.1 ns in the tap, 5.6 ns in the preamp, 7.5 ns in the decision
    stage and 0.4 ns in the buffer.
17. Drawn and extracted, the kept chain gives 10.2, 8.8, 12.2 and 12.3 ns in the CI run of commit
    24076c4, so the stretch row is met at every corner. At ss_hot the split is 0.02 ns in the tap,
    4.11 ns in the preamp, 7.66 ns in the decision stage and 0.42 ns in the buffer, and ff_hot is now
    the slowest corner, with 8.51 ns in the decision stage. The crossings give 8.5 to 12.0 ns
    (`make crossings` on the same commit).

## Layout

- **Ideal wire loads do not match in LVS.** The schematics' wire estimates were removed from each
  block as it was drawn, since the extracted netlist now carries the wiring.
- **Vias on the generators' contact strips.** The strips are 0.23 um wide, narrower than a 0.26 um via,
  and Magic flagged 648 via.5a errors in the preamp (KLayout passed). Each via gets a 0.26 by 0.32 um
  pad of first metal.
- **Gate contacts near a tap rail.** The floor rows' lower gate contacts sat 0.20 um from the tap rail,
  against 0.235 um (licon.9). The rails moved down 0.05 um. Turning those contacts off instead made the
  generator re-centre the device and opened the floor diodes.
- **Latch-up distance.** The middle of a 20 um floor row was more than 15 um from a p-tap (LU.2). P-tap
  columns stand at both ends of the floor rows.
- **Metal ends at vias.** Second-metal tracks ended too close to their end vias in the decision stage
  (m2.5, met2.5 and via2.4a), and third-metal trunks 0.1 um past their vias (via2.5). Tracks run 0.2 um
  and trunks 0.3 um past their last via.
- **Pair well on its own net.** LVS found the decision pair's well and sources apart from the tail,
  because the tail trunk had no via onto the pair's top tail track.
- **Extracted wiring far above the estimates.** Extraction found 189 fF of wiring on the preamp and
  192 fF on the decision stage, against 15 fF and 11 fF estimated. About 31 fF sits on `stage` and
  30 fF on `diode`, mostly from the 15 um finger contacts of the pair and the tracks over it. The
  monitor's delay at tt rose from 13.3 ns on the schematics to 20.0 ns extracted (`signoff sim
  signoff/uvmon.toml delay --corner tt`). Each pair contact carried a 15 um strip of first metal beside
  the tail's. The pair's and the mirror's contacts now stop on local interconnect with vias only where
  a track crosses, three tracks run over the pair instead of ten, and `decide` crosses the block on
  fourth metal away from `out`, `enableb` and `stage`. That left 13.6 fF on `stage`, 13.6 fF on `diode`,
  8.0 fF on `decide` and 160 fF in all, and a delay of 17.6 ns at tt and 23.35 ns at ss_hot (from 20.0
  and 26.75 ns). Per femtofarad `decide` costs about twice what `stage` costs (5 fF added by hand in the
  extracted netlist gave 1.05 and 0.50 ns at tt). What remains on `stage` and `diode` comes from the
  contact strips at the generator's finger pitch, whose drain area is 2.475 um2 against the 2.175 um2 of
  the schematic.
- **Pair order with four fingers a side.** Single fingers in the order A B B A A B B A would put
  `stage` on both end contacts, three contacts against two for `diode`, and the end dummies could
  not share the tail. The pair is drawn as two-finger groups A B B A with shared drains, as the
  schematic's drain areas assume, and its dummies stay shorted to the tail.
- **Gate pads facing across the gap.** In the gain stage the NMOS pads on `diode` and `stage` sat
  0.015 um from the PMOS pads on `reference` (poly.2), a gap that the inverters close on purpose.
  The PMOS pair sits 0.3 um lower and the lower vdd rail moved down with it.
- **Local interconnect into a pad row at L = 0.5 um.** At the 0.79 um pitch a strip from a contact
  into the gate pads comes 0.145 um from the next finger's pad, under the 0.17 um rule. The mirror's
  diode gates meet in local interconnect and reach the diode contact in first metal, and the clamp
  gates leave from the pads above the row in second metal.
- **Unequal drain columns in the output inverter.** Its NMOS at L = 0.3 um has its drain 0.075 um
  further out than the PMOS, and the join across the gap left a notch in first metal (met1.2). The
  join now covers the whole NMOS drain.
- **Wiring of the rebuilt stage.** The mirror, the clamp and the gain stage sit in the strip right under
  the 60 um pair, and `decide` runs on one short second-metal track. Extraction gives 9.8 fF on `stage`,
  10.7 fF on `diode`, 4.0 fF on `decide`, 11.6 fF on `inp`, 10.5 fF on `inn`, 8.4 fF on `clampgate`, 2.8
  fF on `reference` and 192 fF in all. About 4.2 fF of each of `stage` and `diode` is coupling to the
  tail contacts beside them. The delay with this block extracted and the other blocks as schematics is
  9.78 (tt), 8.32 (ss_cold), 11.55 (ss_hot) and 11.78 ns (ff_hot) in `signoff run
  signoff/uvmon_decision.toml`.
- **Lighter gain stage redrawn.** The reference device is a single finger beside two gain fingers
  whose sources share `gainfoot`, which runs in first metal over them to the preset switch in the
  strip column where `xpresetup` stood. The PMOS row is three fingers with `reference` and `decide`
  straight across the gap from the NMOS contacts. Extraction gives 2.97 fF on `decide` (4.03 fF
  before), 9.96 fF on `stage`, 10.29 fF on `diode`, 1.60 fF on `gainfoot` and 2.23 fF on
  `reference`. The hysteresis stack is folded about two vdd contacts, which made the block 2.6 um
  wider, 33.9 by 36.6 um. The gain fingers' and the switch's N implants, from separate generator
  calls, stood 0.375 um apart against the 0.38 um of nsdm.1, so the switch sits 0.05 um further out.
- **Bleed rows of five.** With five bleed fingers a side in two rows of five, neither row can split
  evenly between outp and outn, so the two sides share a centroid at one row spacing only. The rows
  stand 10.32 um apart (eight half pitches), with drains n p p n n on the left and p p p n n on the right.
- **Floor gate bar on an odd row.** In a floor row with an odd number of fingers the last contact is a
  drain, and the gate bar, ended 0.5 um past the last finger as in the twelve-finger rows, stopped
  0.06 um short of that drain's riser (li.3). The bar now runs on to the last drain.
- **Track short of its trunk.** The preamp's outp drains sit at the middle of the pair, and their track
  ended before the via onto the outp trunk (via2.4a). The pair's output tracks run 0.3 um past the trunk.
- **Pair drain strips.** The redrawn preamp, with one track a net and the pair's contacts on local
  interconnect as in the decision stage, had 12.8 fF of wiring on outp and 13.3 fF on outn, against
  26.9 fF on each in the last layout. Each full-height drain strip carried 2.5 fF to the tail strips on
  either side of it. The drain contacts now stop a third of the way up from the output tracks, since a
  saturated drain does not feel the added diffusion resistance, and the floor track runs between the
  bleed's two output tracks. That left 9.6 fF on outp and 10.2 fF on outn (1.4 fF of it between them).
  The delay row of the preamp's own configuration went from 7.55 to 7.54 ns at tt and from 9.30 to
  9.19 ns at ss_hot, so the outputs' wiring is no longer a large part of the preamp's load.
- **Floor units beside the inputs.** Six of the thirty floor units moved into the empty space beside the
  pair, which took the preamp from 39.9 by 44.6 um to 36.0 by 44.6 um. Their first-metal strips next to
  the input columns put 1.5 fF on inp and on inn, and the delay at ss_hot rose to 9.27 ns. The units
  moved 0.25 um further out, the drain next to each column stops on local interconnect, and so do the
  pair's well taps. That leaves 6.35 fF on inp and 6.5 fF on inn (6.9 and 7.0 fF with the whole floor on
  the right) and 9.20 ns at ss_hot. The left units' tops were more than 15 um from a p-tap (LU.2), so a
  tap column stands at the core's left edge.
- **Cut contacts lose their end.** Erasing part of a contact strip in Magic also removes the local
  interconnect past its end, because the contact tile carries it, and li.5 failed at each cut. The
  script paints 0.08 um of local interconnect back over the cut end.
- **Magic's DRC on the .mag.** A check of the preamp's .mag in Magic flagged mcon.1 and licon.1 where a
  tap column meets the end of a rail, while the GDS that Magic writes from it is clean. signoff judges
  the GDS, so checks while drawing should read the GDS too.

## Benches

- **The divider bench read 25.6 ns at a crossing.** At ss, 125 C, 1.62 V and low passives the code-16
  step ended 0.15 mV below the trip, the free decision stage flipped 60 ns later, and its kickback
  through the preamp moved the tap by 5 % of the step. The bench holds the decision stage in preset,
  as the trim search does while the tap settles, and reads 1.68 ns there.
- **A PWL on the supplies hides `alter dc`.** The supply-step bench first gave `vsupply` and `vlogic`
  a PWL, which would keep the threshold bench's `alter vsupply dc = 1.8` from moving them in a
  transient, so its trim at 1.8 V would run at the corner's supply. Both supplies now stand on a
  separate source `vstep`, which only the supply-step bench alters.
- **Vectors lost to `destroy all`.** A `let` after a transient lands in that transient's plot and
  goes with it, so the supply-step bench lost its nominal supply. Results that must outlive a
  transient are carried in `set` strings, as in the trip search, and the nominal supply is read from
  `@vsupply[dc]`.

## Trip search

- **A step read a false hysteresis at ss_cold.** With each level reached by a 1 ns step of about 100 mV,
  the hysteresis bench read 6.4 mV at ss_cold, where a slow triangle on the preamp and decision stage
  gives 6.5 mV at the tap, or 10.4 mV at the rail. The divider's compensation overshoots a large step by
  1 to 2 % with high passives, and the fast decision stage flips on the overshoot, so the falling trip
  read high and the rising trip low. Each level is now reached by a 1 us ramp and then held for 3 us,
  and ss_cold reads 10.2 mV.

## Model

- **The model hung in Icarus at ss_hot and ff_hot.** A decision due less than half a picosecond away was
  rounded to a delay of zero by the 1 ps timescale, so the model woke at the same time with the same
  integral and scheduled itself again. Every time that the model schedules is now rounded up onto the
  1 ps grid, and an event that is due and not taken stops the run.
- **A straight trip line missed codes 0 and 31 by 1.7 mV.** The tree's steps are not all equal (2.70 mV
  a code from 0 to 16 and 2.48 mV from 16 to 31 at tt). The falling trip now carries a bow through the
  trips at codes 0, 16 and 31 (`signoff sim signoff/uvmon.toml model --corner tt` on commit 8c55d81).
- **The fit is exact for the bench's edge.** A plain t0 + k/(v_od + v_knee) fitted to the measured
  delays put the model 0.3 to 0.45 ns long, because the rail takes 1 ns to cross the trip. The fit now
  computes what the model integrates over that edge, so it passes through its three points exactly.

- **The model bench lost the trip under a preamp offset.** Its trip searches spanned 50 mV either
  side of 0.950 V, and with the planted bleed fault the trip at code 16 moved 51 to 53 mV at ss_hot and
  ff_hot, so the bench failed instead of reporting the moved trip, and the fault went uncaught (CI run
  of commit 33e39d3). The searches now span 100 mV either side, at the cost of one trial each.

## Logic benches and flow

- **Icarus 13 traps in the testbenches.** `$isunknown` of some concatenations of known bits returned 1,
  a `case` over a string printed VVP ERROR while vvp still exited with 0, and `.size()` of a queue
  declared in an automatic task crashed vvp. The testbenches use a reduction XOR for unknown values and
  module-level queues, and the scripts refuse any output line that they do not expect.
- **The flow's final report stalled.** Saving the layout images through the offscreen GUI once took 13
  minutes of system time. `flow/skip_images.tcl` makes the final report skip the images, and the bench
  stops before the GDS merge, because no result uses either.

## Preamp gain and the delay law

The delay follows the decision stage, and the preamp's gain moves it little. With the bleed tied off
(the bleed gates on their own sources, on a scratch copy) the preamp's gain fell from 2.04 to 0.99 at
tt, but the delay at 10 mV rose only from 17.7 to 18.2 ns and at 5 mV from 24.5 to 26.4 ns, and the
fitted knee fell from 5.5 to 4.2 mV (`signoff sim ... preamp delay model --corner tt`). A slip in the
bleed's wiring moves the trip instead, because the bleed carries four fifths of each side's current.
One bleed finger drained to the wrong output moved the falling trip at code 16 by 40 to 53 mV. That is
the planted fault `preamp_bleed_via` of the model's untrimmed-trip row.

## Overvoltage window

The overvoltage channel shares the reference, the bias and the string. Its fine string shunts the unit
directly below the undervoltage one, and its preamp's inputs are swapped, so the same decision stage
flags a high rail and preset holds it at not-over. Its own enable `en_ov`, combined with `en` in the
bias cell, turns its currents off and gates `ov` to 0 in the buffer, whose first stage became a NAND of
its input and an enable (tied high in the undervoltage channel). The notes below are the failures met on
the way, each with its fix (the window's schematics at the corners, `signoff sim` on the working tree).

- **Bias without headroom.** The first cut fed the channel's PMOS diode from two copies of the bleed
  replica, each a finger on its own floor. At ss, 1.62 V, -40 C the floor sat near 0.55 V while the
  diode needed 0.41 V, so the copies ran in triode, the diode sat 93 mV above `pbias` and the channel's
  wake-up took 1.67 us. A unit from `pbias`, switched by the enable, now feeds an NMOS diode whose
  copies have their sources on vss. A half-width PMOS and NMOS pair in that mirror left the
  channel's preamp diode 10.5 mV below `pbias` at tt and the window at 118.3 uA, and was replaced by
  units.
- **Range short at code 31.** With 31 steps over 31/40 of a unit (3 untapped units below, 5 above),
  code 31 rose through 1.0191 V at ss_hot, while code 0 had 8 mV to spare. The swapped preamp mirrors
  the chain's offset, so the overvoltage trips sit about 4 mV above the string's balance. The string
  now has 4 untapped units below and 2 above, 2.6 mV a code, which reads 1.0079 to 1.0116 V at code 31
  and 1.0891 to 1.0932 V at code 0.
- **Hysteresis 9 % wide.** The hysteresis is fixed at the tap, and the overvoltage tap divides the rail
  by 0.554 to 0.598 against 0.601 to 0.654. At code 0, ss_hot read 21.1 mV. Referred to the tap the
  hysteresis is 2 Ih/gm of the preamp pair, so the channel's decision stage now runs on a diode of its
  own, 7.5 % below the preamp's density, and the same case reads 19.5 mV. The decision stage is one drawn
  cell for both channels, so its own stack could not be changed for one of them.
- **Tap capacitors.** The undervoltage sizes scaled by area gave a first edge 4 % over the final move at
  tt. The tap capacitor went from 16.5 to 16.1 um and the floor from 11.9 to 12.4 um, which puts the
  first edge within -1.8 to +0.8 % over the corners at codes 0, 16 and 31.
- **Wake-up.** The channel's decision stage runs on less current, so its blanking lasts longer than
  the undervoltage one, 706 ns at ff_hot. `ov` is promised valid 1 us after `en_ov`, and the trim
  FSM's wake-up wait of 3.2 us covers it.
- **CPU time.** The window's netlist runs 2.3 to 2.4 times slower than the monitor's alone, whether
  the channel is on or off, because every bench carries both channels. The first CI run of the window
  took 2,700 s, 1,708 s of them in the spec check and 776 s in the planted faults. The trip and trim
  searches now step at most 100 ns (a hysteresis run at tt went from 29.6 to 17.0 s with the same
  trips), the rising trip of a hysteresis is searched over 25.6 mV beside the falling one, two trials
  fewer, the delay benches stop 250 ns after the edge, the enable benches start from an operating
  point taken with the enable low, and the whole-circuit bench steps at most 20 ns. The model bench
  runs once for each channel, so the planted bleed fault reruns only the undervoltage half. The
  overvoltage sweeps over the bias ends, the end codes' delay and the fast cold crossing are a make
  target outside CI, `make window-sweeps`. The tests of the measurements run on every core. Running `make -j 4 check` to
  overlap the tests with the layouts passed its jobs to the flow bench's own make through MAKEFLAGS,
  which then built the floorplan out of order and failed, so CI runs `make check` alone.
- **Hysteresis over mismatch.** The channel's decision stage and preamp hang on two bias lines, each a
  PMOS unit fed by an NMOS copy w = 4 um, L = 1 um, so the ratio of their currents, which sets the
  hysteresis, carries four devices' mismatch. 20 samples at the end codes read 8.73 to 12.32 mV at
  ff, -40 C, 1.98 V (code 31) and 17.34 to 21.88 mV at ss_hot (code 0), a sigma of 0.8 to 1.0 mV
  against about 0.3 mV for the undervoltage channel (`make ov-hysteresis-mismatch` on commit
  76527cd). Larger devices were tried on the schematic at the four corners, with NMOS copies and
  diode w = 16 um, L = 4 um: diodes of three columns of three units in series sat 13 to 18 mV above
  `pbias`, two columns of three 11 to 23 mV below it (123 uA for the window at tt), and one PMOS
  w = 20 um, L = 3 um 29 to 44 mV below it (142 uA). None kept the channel's currents at the units'
  density within the window's supply current, so all three were undone and the row stands in
  `signoff/pending`. A matched pair of lines (both diodes from one array of units, with the 7.5 % cut
  as a unit count) is the next lever.
- **Operating points.** With the overvoltage channel off, the stacks of its decision stage sit between
  devices that are all off. At ss and ff with 1.98 V and 125 C, 23 runs of that CI run needed true gmin
  stepping for their operating point, and the threshold bench stopped on the warning. The benches now
  set 1 TOhm from every node to ground, which defines those nodes and loads none by more than 2 pA.

## Open points

- The overvoltage hysteresis misses 9 to 21 mV over mismatch at its end codes at the extreme corners
  (above, and `signoff/pending`). The channel's rows at the four corners are met.

- The 20 trimmed mismatch samples of row `mismatch` lie within 0.9502 to 0.9526 V at tt (sign-off run
  of commit deade2e). Over 200 samples (`make mismatch` on the
  same commit) they lie within 0.9500 to 0.9526 V, on codes 6 to 27.
- The untrimmed trip at code 16 spreads with a sigma of 9.8 mV over those 200 samples, against
  6.3 mV with the 120 um decision pair and the 5 mV of the plan. The trim still reaches about 3.9
  sigma below the mean and 4.3 above it (design review, R25).
- The hysteresis spreads from 9.96 mV (ff, -40 C, 1.98 V, code 31) to 19.34 mV (ss_hot, code 0) over
  the corners, the end codes and the bias range, and to 19.14 mV over 20 mismatch samples at ss_hot
  (sign-off run of deade2e), from the weak-inversion factor of absolute temperature and the code's
  ratio. It sits near the middle of its window now, with about 1 mV at each end once mismatch is
  counted (`make hysteresis-mismatch`, corners notes). A hysteresis that follows temperature less
  would widen both margins.
- The supply current is largest with the rail bad, 60.9 uA at tt and 66.9 uA at 11 uA. The gain
  stage's load still runs saturated into its pull-down there. At 12 uA it reaches
  72.9 uA at tt (bias run in the datasheet), so the bias current must stay within 9 to 11 uA.
- `en` must stay low until the supply is in range. A supply ramp with `en` high can release the
  wake-up timer before the tap has settled (design review, R16).
- The quiet node of the switched tap capacitors lags a moving rail by its slope times about 1.6 us,
  so a trim change while the rail moves kicks the tap by a switched capacitor's share of that lag.
  By estimate, not simulated, that is up to about 0.45 mV at the tap for 10 mV/us. The trim FSM
  changes the code with the rail held still.
- The preamp's gain at ff_hot read 1.563 against 1.57 before the hysteresis current grew, and the
  decision tail at 11 uA at ss_cold 0.964 against 0.965, with the limits at 1.5 and 0.95.
