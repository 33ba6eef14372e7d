Design review
=============

The plan was reviewed before design by working concrete cases through it: headroom, range, stability and
start-up at the worst corner with real loads, the logic's sequences, and the CPU time of the longest run.
Each row below is a fault that was shown with numbers, what was done about it, and the bench or row that
covers it now. R1 to R9 were found in the first review, R10 and R11 in a second one, R12 to R15 in a
review of the first complete schematics, which ran more cases with ``signoff sim``, R16 in a review
of the rebuilt decision stage before it was drawn, R17 and R18 in a review of the trim FSM's RTL,
R19 to R22 in a review of the signed-off tree on its extracted core, R23 to R25 in a review of
the fast chain's schematics before they were drawn, R26 to R30 in a review of the fast chain on its
extracted core away from the rail-good state, code 16 and 10 uA of bias, R31 in a review of the
plan that answered them, R32 in a review of the switched tap capacitors, and R33 to R38 in a review of
the plan of the overvoltage window, which ran the window's first schematics in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A short PMOS pair (gm/Id 14 to 22 /V) on plain diode loads that fit 0.68 V (18 to 28 /V) gives a
       preamp gain of only 0.8 to 1.3, so at ss_hot the decision stage sees about 7 mV for 10 mV at the
       rail and the chain needs about 50 ns.
     - high
     - A mirrored bleed sink beside each diode load takes about two thirds of the side current, fed
       from a 5 uA nbias branch, and the pair's L is 0.16 um. Spare current goes to the decision stage.
     - row ``preamp_gain`` (``a1`` of at least 1.5 at every corner), row ``delay``
   * - R2
     - With whole units the divider ratio falls on a unit boundary, so code 0 already trips below
       0.950 V (every part ends in a range error) or code 16 sits 40 mV high.
     - high
     - Code 16 is centred on a falling trip of 0.950 V at zero offset, and fractions of a unit are
       built from units in parallel.
     - bench ``divider`` (falling trip at codes 0, 16 and 31)
   * - R3
     - Six decision cycles, two of them in the synchroniser, resolve only about 0.8 mV, so a best code
       whose trip lies 0.5 mV above 0.950 V reads 0 and the search ends one code low.
     - high
     - The decision wait is a parameter that counts the synchroniser, 18 cycles at 10 MHz, for about
       0.25 mV.
     - row ``trim`` (monitor), rows ``trim_model`` and ``fsm_bench``
   * - R4
     - In weak inversion the hysteresis scales with absolute temperature, so 15 mV at 27 C is above
       21 mV at 125 C.
     - high
     - The hysteresis is designed for 13.5 mV at 27 C, and the threshold budget carries its drift.
     - row ``hysteresis`` at every corner
   * - R5
     - Without a wake-up wait the first trial samples the stale ``uv`` of 1 that the disable left, keeps
       bit 4 and ends 7.5 mV low.
     - medium
     - The FSM waits 32 cycles after ``start`` before the first trial.
     - bench ``monitor`` (``en`` and ``start`` on one edge), row ``function_tt``
   * - R6
     - Above a rail of about 1.03 V the weaker preamp side starves, and a drop from a high rail must
       first recover its output.
     - medium
     - The bleed returns to a floor node held by a wide NMOS diode, so a starved output stops about
       0.1 V below the common mode instead of falling to ground.
     - row ``delay_high_rail`` (step from 1.10 V)
   * - R7
     - Loads of L = 2 um carry about 300 fF each, for a preamp output pole of 3 to 7 ns at ss_hot.
     - medium
     - Loads of L about 1 um.
     - bench ``preamp`` (output step delay)
   * - R8
     - The tap's time constant is 4 to 5 ns at ss_hot once the fine string's poly capacitance, the five
       body-affected switches and the preamp gate are counted.
     - medium
     - MIM capacitors from the rail into the fine string and onto the tap carry the step at about the
       tap ratio, because wider switches or narrower units alone could not reach 3 ns.
     - row ``divider_settling`` (bench ``divider_tap``, code 16 with the preamp as load)
   * - R9
     - The pairs' matching gives about 5 mV sigma at the rail, so the trim range holds only with code 16
       centred.
     - medium
     - 5 mV sigma budgeted, code 16 centred (R2).
     - row ``mismatch`` (20 samples)
   * - R10
     - A hysteresis of 13.5 mV made by a cross-coupled to diode ratio of about 1.13 moves about 3 mV
       sigma with 2 mV of threshold mismatch, so several percent of parts miss 9 to 21 mV, while the
       hysteresis row runs without mismatch and the mismatch row reads only the threshold.
     - high
     - The hysteresis is made by a small mirrored current that the decision's state switches, and a row
       holds the hysteresis of every mismatch sample.
     - row ``hysteresis_mismatch`` (20 samples)
   * - R11
     - A trip read on a ramp lags by the delay at small overdrive, so a triangle adds the lag to both
       edges (a true 5 mV reads about 11 mV) and the delay step lands 13 mV below the true trip.
     - high
     - Every trip is found by bisection with the rail held at each level for 3 us, each trial starting
       from the state that its edge leaves, to 0.2 mV.
     - benches ``threshold``, ``delay``, ``hysteresis``, ``monitor`` and ``model``, and the tests of the
       trip search
   * - R12
     - Code 16, the rail held 20 mV below the falling trip, ``en`` rising through its standard-cell
       buffer: ``uv`` falls to 0 about 28 ns after ``en`` and stays low for 33 ns (tt) to 57 ns
       (ss_hot), so a bad rail reads good. The preamp's tail kicks the tap by about 100 mV as it turns
       on, and the preamp's outputs take about 0.4 us to settle.
     - high
     - A wake-up timer in the decision stage, a quarter unit charging a gate capacitor, holds the gain
       stage at rail-bad for 0.36 to 0.50 us after ``en`` rises and is reset while ``en`` is low.
     - bench ``enable``, row ``enable_low_rail`` (lowest ``uv`` after ``en`` rises at least half the
       supply, every corner)
   * - R13
     - The hysteresis reads 8.59 mV at ss, -40 C and 1.98 V, 19.9 mV at ff, 125 C and 1.62 V, and 2 of
       20 mismatch samples read 8.4 mV at ss_cold. The decision stage's own hysteresis is divided by
       the preamp's gain, which moves from 1.67 to 2.20 over the corners, and the ratio of the
       hysteresis current to the tail current moves with supply.
     - high
     - The hysteresis current (three bias units in series) is steered onto the preamp output that holds
       the decided state, from full-swing inverters. Referred to the tap it is 2 Ih/gm of the preamp
       pair, so the preamp's gain drops out, and the current and the tail come from the same unit.
       What remains is the weak-inversion factor of absolute temperature (about 1.76 over the
       crossings, against 1.6 hoped for).
     - rows ``hysteresis``, ``hysteresis_mismatch`` (20 samples at every corner),
       ``hysteresis_cold_high_supply`` and ``hysteresis_fast_crossings``
   * - R14
     - The decision stage's tail keeps 0.08 V at ss_cold, because the preamp's outputs sit at 0.67 V
       there.
     - medium
     - Bias units of L = 1 um, a decision pair of 120 um a side at L = 0.15 um. Both benches now read
       each tail's current against a saturated replica at the tail's own voltage. The decision tail
       keeps 0.116 V and 96 % of its saturated current at ss_cold.
     - rows ``preamp_tail`` and ``decision_tail`` (at least 0.95 at every corner)
   * - R15
     - The decision stage makes 15.0 to 18.5 ns of the 17.9 to 21.3 ns delay, while the supply current
       is 50.1 uA of the 70 uA allowed.
     - medium
     - The decision stage is rebuilt as a pair into an NMOS mirror and a gain stage, with 20 uA in its
       tail, and the preamp's tail is raised to 25 uA. On the schematics the delay is 12.8 to 17.9 ns
       and the supply current 57.4 uA at tt. Extracted, after a second layout of the decision stage,
       it is 16.9 to 23.3 ns. The stretch row (15 ns) stays missed after nine recorded attempts
       (design notes).
     - rows ``delay``, ``delay_stretch`` and ``supply_current``

   * - R16
     - ``vdd`` and ``en`` ramp together from 0 to 1.62 V in 1 us at ss_cold, code 16, the rail 20 mV
       below the trip: ``uv`` falls below half the supply for 28.5 ns at 1.107 us. While the supply is
       low the mux switches are off and the tap is pulled up to 0.98 V through junction capacitance.
       The wake-up timer counts from ``en`` during the ramp and releases the gain stage while the tap
       is still coming down. Slower ramps give longer rail-good pulses, all below 1.62 V.
     - medium
     - None in the circuit, because the monitor has no supply detector of its own (it has no
       self-biased block). ``en`` must stay low until the supply is within 1.62 to 1.98 V, as the port
       table says, and ``uv`` is valid 0.5 us after ``en`` rises (0.75 us since R27).
     - bench ``enable`` (``en`` rising with the supply in range). The ramp decks were run once on the
       schematics and are not in CI.

   * - R17
     - A reset or a second ``start`` after a trim leaves code 0 on the divider. ``rst_n`` cleared
       ``trim`` to 0, and a ``start`` edge in FINISHED set ``trim`` to 0 and ``preset`` to 1. Code 0's
       falling trip is 0.9931 V at tt, so a healthy rail at 0.990 V reads as undervoltage (``uv`` at
       1.80 V with the rail at 0.990 V and at 0.980 V, transistors at code 0, tt). During the wake-up
       and every preset the monitor is blind, because ``preset`` forces rail-good.
     - high
     - Reset gives code 16, the untrimmed centre, with ``preset`` low. Outside a search the FSM holds
       its result with ``preset`` low. A new search starts on code 16.
     - bench ``fsm`` (a reset after ``done`` and a restart after ``done``), bench ``fsm_reset``, rows
       ``fsm_bench`` and ``fsm_reset``
   * - R18
     - ``start`` entered the FSM with no synchroniser. It fed ``start_seen`` and the state, count, code,
       trim, preset, done and range_error flops in the same cycle, so an edge inside the setup window
       could move some of them and not others (for example WAKE with ``preset`` still 0, which lets the
       stale ``uv`` of 1 keep bit 4, as in R5).
     - medium
     - ``start`` passes two flops like ``uv``, and its edge is detected after them. ``preset`` is
       asserted again when the first trial begins.
     - bench ``fsm`` (``start`` edges off the clock, ``start`` raised twice). A setup violation itself
       cannot be shown in Icarus.

   * - R19
     - Code 16 at tt, the rail 5 mV above the falling trip, ``vdd`` stepped from 1.80 to 1.70 V in 1 ns:
       the tap is kicked by -10.2 mV and the preamp tail by -16.9 mV, and ``uv`` rises 16 ns later and
       stays at 1 after the supply has recovered, because the rail now sits inside the hysteresis band.
       The tap is a high-impedance node loaded by the tap-side pair's gates, while ``vref`` comes
       through 1 kOhm.
     - high
     - The tap gets a capacitive divider at the string's ratio, a 12 um MIM to ``vss`` under the
       17 um MIM from the rail, so the pair's gate charge moves the tap by a quarter as much. On the
       extracted core the kick is 2.33 to 3.25 mV at the tap at the four corners (CI run of 24076c4)
       and 2.25 to 3.27 mV at the crossings (``make crossings``), and no case flips.
     - bench ``supply_step`` (rail 5 mV above the falling trip and 5 mV below the rising trip, steps of
       100 mV in 1 ns towards 1.8 V and back), row ``supply_step``

   * - R20
     - ``decision.sp`` with 12 uA of bias at ss_cold reads ``tail_sat`` 0.932 against 0.95, with
       0.100 V across the tail. An external 10 uA is rarely better than 10 %.
     - medium
     - The macro takes 9 to 11 uA. The decision pair is half as wide at half the current, and its
       tail keeps 0.965 at 11 uA at ss_cold (CI run of 24076c4). The bias current is the deck
       parameter ``ibias_a``.
     - rows ``preamp_tail_bias``, ``decision_tail_bias`` and ``hysteresis_bias`` at 9 and 11 uA, row
       ``delay_low_bias`` at 9 uA, and the datasheet's figures at 8 and 12 uA

   * - R21
     - At ss_hot with low passives the delay at 10 mV is 26.05 ns extracted: 0.36 ns in the divider,
       8.9 ns in the preamp, 16.2 ns in the decision stage and 0.6 ns in the buffer. The preamp's
       outputs carried the 120 um decision pair, 189 fF of wiring and the steered hysteresis current,
       and tying its bleed off (gain 2.04 to 0.99) moved the delay only from 17.7 to 18.2 ns.
     - high
     - A small decision stage (60 um pair at 10 uA, a clamp that holds ``stage`` near ``diode``, a
       second mirror that compares them at 5 uA) and a 30 uA preamp. The delay bench prints the split
       at every corner. Extracted, the delay at 10 mV is 8.8 to 12.3 ns at the four corners (CI run of
       24076c4) and 8.5 to 12.0 ns at the crossings, so the stretch row is met. The attempts are in the
       design notes.
     - rows ``delay`` and ``delay_stretch``, figures ``tap_ns``, ``preamp_ns``, ``decision_ns`` and
       ``buffer_ns`` of bench ``delay``

   * - R22
     - ``make crossings`` read at ss_hot with low passives 26.1 ns at 10 mV against 23.3 ns with high
       ones, and a tap time constant of 1.68 against 0.38 ns, with every static figure equal.
     - medium
     - ss_hot takes low passives in every limits file, and ``make crossings`` runs ss_hot with high
       passives in its place.
     - every row at ss_hot, ``make crossings`` (crossing ``ss_hot_high_rc``)

   * - R23
     - preset released with the tap 1 to 6 mV above its falling trip latches ``uv`` at 1 at every
       corner. In preset ``xpreset`` pulled ``stage`` to 23 mV and the clamp dragged ``diode`` to 31 mV,
       so the second mirror's reference carried no current. On release ``xgain`` turned on before
       ``xload`` had come back, ``decide`` dipped from 1.87 to 0.89 V, and the hysteresis held the bad
       side. The trim search then ended on code 21 and row ``threshold`` read 0.93727 V (tt, 125 C,
       1.98 V), with 5 of 6 mismatch samples outside row ``mismatch``.
     - high
     - preset joins ``stage`` to ``diode`` through a W 1 um NMOS instead of pulling ``stage`` to ground,
       and pulls ``decide`` up through a W 1 um PMOS (since R26 it opens the gain device's source
       instead), so the released stage starts from its balance.
       Extracted, the trimmed thresholds lie within 0.9496 to 0.9531 V and the FSM ends on code 15 at
       0.9512 V at tt (CI run of 24076c4).
     - bench ``supply_step`` (preset released 1 mV above and 1 mV below the falling trip), row
       ``preset_in_band``, rows ``threshold``, ``mismatch`` and ``trim``

   * - R24
     - The tap's capacitors recharge through the mux after a code change, with about 38 to 48 ns at
       ss_cold. The divider bench's sweep read each code 145 ns after its change and gave a smallest
       step of 1.875 mV and a mux error of 0.476 mV there. After the trim FSM's largest step of
       8 codes, 200 ns of preset leaves about 0.1 mV at the rail, inside the search's resolution.
     - low
     - The bench holds each code for 300 ns and sets codes 0 and 31 300 ns before their rail steps.
       The smallest step then reads 2.41 mV at every corner.
     - bench ``divider_tap``, rows ``divider_step``, ``divider_range_high`` and ``divider_range_low``

   * - R25
     - At ff, -40 C and 1.98 V (a crossing) 20 mismatch samples give a sigma of 7.13 mV on the
       untrimmed falling trip, against the 5 mV of R9, with a mean 3.4 mV high. Code 31 then reaches
       about 4.7 sigma below code 16 rather than 7. The same samples' smallest hysteresis is 9.18 mV,
       one step of the trip search above the limit.
     - low
     - None yet. On the extracted core 200 samples at tt give a sigma of 9.5 mV, so codes 31 and 0
       reach about 3.9 and 4.6 sigma, and the searches ended on codes 7 to 25 (``make mismatch`` on
       commit 24076c4). Every trimmed sample lands within 0.9499 to 0.9526 V. A wider trim range or a
       lower offset of the decision stage remains open.
     - row ``mismatch``, ``make mismatch``, ``make crossings``

   * - R26
     - The supply bench read the rail-good state only. Code 16 at tt, each state averaged over 3 us of
       a transient: 60.39 uA with the rail good, 64.27 uA with it at 0.90 V and 65.34 uA in preset at
       10 uA of bias, against the 63 uA of row ``supply_current_margin``, and 70.61 and 71.84 uA at
       11 uA, over the specification's 70 uA (commit 158c626, extracted core at 10 uA and schematics at
       11 uA). The gain stage's reference branch carried 5 uA in every
       state, its load ran saturated into the gain device with the rail bad, and in preset the
       pull-up ``xpresetup`` fought the gain device, whose gate sat at the balance.
     - high
     - The reference branch runs at half the diode's current into a 1:2 PMOS mirror, so the load still
       carries the diode's 5 uA. Preset opens a switch in the gain device's source instead of pulling
       ``decide`` up. The bench reads all three states and its figure is the largest.
     - rows ``supply_current``, ``supply_current_margin`` and ``supply_current_bias`` (every state, 9,
       10 and 11 uA at tt)
   * - R27
     - ``uv`` was promised valid 0.5 us after ``en``, and the time from ``en`` to ``uv`` falling with
       the rail 50 mV above the trip read 510 ns at ff_hot and 561 ns there with 9 uA. The timer's
       charge follows the bias and the blanking inverter's threshold follows the supply.
     - medium
     - The datasheet promises ``uv`` valid 0.75 us after ``en``. The shortest hold, at 11 uA, still
       covers the preamp's settling.
     - rows ``wake`` and ``wake_bias`` (at most 750 ns at every corner with 9, 10 and 11 uA),
       ``enable_low_rail`` and ``enable_low_rail_bias``
   * - R28
     - With preset held through the blanking, as the trim FSM holds it, ``xpresetup`` fought the
       blanking pull-down ``xforce``: 137 to 301 uA over the corners for about 0.4 us, and at ss_hot
       ``uv`` never fell after the blanking. Which trip was in force after ``en`` was not stated.
     - medium
     - Preset has no pull-up of its own, so the blanking's pull-down works against the load's 5 uA
       alone and wins by construction. After ``en`` the rising trip is in force: the blanking holds
       the stage at rail-bad and steers the hysteresis current onto that side, so ``uv`` falls only
       once the rail is above the rising trip. The datasheet says so.
     - row ``enable_state`` (rail 5 mV above the falling trip, after 2 us off and after a 100 ns pulse
       low on ``en``), row ``supply_current_wake`` (supply averaged through the blanking with preset
       held, at most 70 uA at tt)
   * - R29
     - The tap's capacitors kept one share of the rail, about 0.611, while the string's ratio is 0.602
       at code 0 and 0.655 at code 31. The tap's first edge was 6.6 % short at code 31 (tt), the rest
       settled through the mux in 15 to 30 ns, and the delay at 10 mV at code 31, ss_hot, 9 uA was
       14.55 ns against the 15 ns stretch. The divider bench's 10 % settling read 0.16 ns and did not
       see it.
     - low
     - Trim bits 4, 3 and 2 switch the lower plates of three MIMs on the tap between the rail and a
       quiet copy of it, so the tap's capacitive share follows the code in groups of four codes. The
       divider bench prints the first-edge error and the tail at codes 0, 16 and 31.
     - rows ``delay_end_codes`` (at most 15 ns at codes 0 and 31 with 9 uA, every corner) and
       ``delay_high_rail_end_codes``, first-edge figures of bench ``divider_tap``
   * - R30
     - At ff, -40 C and 1.98 V the hysteresis was 9.18 mV at code 31, and at ss_hot 17.78 mV at code 0,
       with mismatch moving it by about 0.4 mV. It is fixed at the tap, so the rail sees it divided by
       the code's ratio, 4 % less at code 31 than at code 16.
     - medium
     - The steered current went from two fifths to four ninths of a unit, which centres the spread in
       the 9 to 21 mV window.
     - rows ``hysteresis_end_codes`` (codes 0 and 31, every corner) and
       ``hysteresis_end_codes_fast_cold`` (ff at -40 C and 1.98 V), ``make hysteresis-mismatch`` (20
       samples at code 31 there, outside CI, in the corners notes)
   * - R31
     - The first cut of R29's fix switched the plates between the rail and vss. A code change on an
       enabled monitor then moved a plate by the whole rail: 16 to 15 with the rail 3 mV above the
       new trip dipped the tap by 11.2 mV at tt against a step of 1.63 mV, and 25.1 mV at ss_cold,
       where the rail-powered pull-ups were slower than the pull-downs. ``uv`` rose and stayed at 1.
     - medium
     - The plates switch between the rail and a quiet copy of it (the rail through a res_high_po onto
       about 1.7 pF of NMOS gate), which sits at the rail's DC level, so a code change moves no plate.
       The same cases then move the tap by the code's step alone and never flag, also with bit 4
       switched 2 or 5 ns late.
     - bench ``trim_change`` (15 to 16 and back, preset low, the rail 3 mV above code 15's trip), row
       ``trim_change``, which counted 1 case at tt and 2 at ss_cold on the first cut
   * - R32
     - With a quiet node of about 160 ns, a rail drop in 1 ns from 1.10 V to 2.0 mV above the falling
       trip latched ``uv`` at code 8 at ss_cold: the quiet node dragged the tap 2.35 mV (at the rail)
       below its final value 78 ns after the edge and 0.82 mV after 300 ns. At code 0 a 1 us rail ramp
       released ``uv`` 3 to 5 mV below the rising trip. The divider bench read its first edge against
       the tap 78 ns after the edge, inside that tail.
     - medium
     - The quiet resistor went from 100 to 1000 um, about 1.6 us, and the tap capacitor from 17.4 to
       17.2 um. Both cases then hold. The divider bench reads the first edge and the tail at 100 and
       300 ns against the tap's DC share of the new rail.
     - row ``drop_onto_trip`` (bench ``trim_change``: 1.10 V to 2 mV above code 8's trip, every
       corner), first-edge and tail figures of bench ``divider_tap``; the ramp case was run once on
       the schematics (not in CI)
   * - R33
     - The overvoltage tails hung on a diode fed by a copy of the bleed replica (a finger on its own
       floor). At ss, 1.62 V, -40 C the floor sat at 0.51 to 0.57 V while the diode needed 0.41 V,
       so the copy had 2 mV across it, ``pbias_ov`` sat 93 mV above ``pbias`` and the channel's tails
       carried 13 % of their current. ``ov`` read 1 with the rail at 0.98 V after 9.8 us, and the
       rising trip at tt moved from 1.051 V at 1.8 V to 1.030 V at 1.62 V.
     - high
     - A unit from ``pbias``, switched by the channel's enable, feeds an NMOS diode whose copies, with
       their sources on vss, feed the channel's own PMOS diodes. A half-width diode in that mirror left the
       channel's preamp diode 10.5 mV below ``pbias`` at tt and was made a unit like the copies.
     - rows ``ov_threshold`` (each process corner at both ends of supply and temperature),
       ``ov_wake``, ``ov_enable_high_rail``, ``window_supply``
   * - R34
     - The swapped preamp mirrors the chain's offset, so the overvoltage trips sit above the string's
       balance. With 31 steps over 31/40 of a unit, code 31 rose through 1.0169 V at tt and 1.0191 V at
       ss_hot, short of 35 mV below 1.050 V, while code 0 had 8 mV to spare.
     - medium
     - The overvoltage fine string has 37 units, 4 untapped below the taps and 2 above, so the steps
       are 2.6 mV and the range moves down by about two codes.
     - rows ``ov_range_high``, ``ov_range_low``, ``ov_divider_step``
   * - R35
     - The hysteresis is fixed at the tap and the overvoltage tap's ratio (0.554 to 0.598) is lower than
       the undervoltage one, so the same decision stage gives about 9 % more at the rail. Code 0 read
       21.1 mV at ss_hot, and the end codes were not among the planned runs.
     - low
     - The channel's decision stage runs on its own diode, 7.5 % below the preamp's density. Referred
       to the tap the hysteresis is 2 Ih/gm of the preamp pair, so it drops by that share while the
       preamp's gm stays. Code 0 then reads 19.5 mV at ss_hot.
     - rows ``ov_hysteresis``, ``ov_hysteresis_end_codes``, ``ov_hysteresis_fast_cold``,
       ``ov_hysteresis_bias``
   * - R36
     - A start of the other channel during a search, or on the same edge, was dropped. ``done`` then
       rose at the end of the undervoltage search, and the host read ``trim_ov`` = 16 with
       ``range_error_ov`` = 0, an untrimmed code reported as trimmed.
     - medium
     - Each channel has a pending flag. The other channel's start is kept and its search runs as soon
       as the running one ends, and ``done`` rises only when no search is pending. A second start of
       the running channel is still ignored, and reset clears both flags.
     - fsm bench cases ``cross_start``, ``ov_cross_start``, ``same_edge`` and their range-error
       variants, reset test with a pending search (rows ``fsm_bench``, ``ov_fsm``, ``fsm_reset``)
   * - R37
     - The window's netlist runs 2.3 to 2.4 times slower than the monitor's, with the overvoltage
       channel on or off, and the whole-circuit benches were two thirds of CI's CPU time. The existing
       rows alone would take about 2,500 s against 1,800 s.
     - high
     - The trip and trim searches step at most 100 ns (the hysteresis bench at tt read the same trips
       as with 20 ns), the rising trip of a hysteresis is searched over 25.6 mV beside the falling
       one, the delay benches stop 250 ns after the edge, the enable benches start from an operating
       point taken with the enable low, and the whole-circuit bench steps at most 20 ns. The model bench
       runs as one bench for each channel, so a planted fault in one channel reruns only its half. The
       operating points carry 1 TOhm from every node to ground, because the off channel's stacks
       float. The overvoltage sweeps at the bias ends, the end codes' delay and the fast cold
       crossing run outside CI (``make window-sweeps``), and CI no longer times every bench.
     - CI time of the landing run
   * - R38
     - With the overvoltage bias mended, the window's worst state drew 112.9 uA at 10 uA of bias and
       124.0 uA at 11 uA.
     - low
     - The channel's mirror takes 2.5 uA and its diodes 2.5 and 2.3 uA, and the decision stage runs
       7.5 % low (R35). The worst state reads 108.5 uA and 118.9 uA.
     - rows ``window_supply``, ``window_supply_bias``
