uvmon supply steps and preset release with the rail beside each trip
.include fixture.spice
.include static_inputs.spice

* BLOCKS
.include ../cells/uvmon_divider.spice
.include ../cells/uvmon_bias.spice
.include ../cells/uvmon_preamp.spice
.include ../cells/uvmon_decision.spice
.include ../cells/uvmon_buffer.spice
.include ../cells/uvmon.spice
.save v(uv) v(vdd) v(rail) v(xdut.tap)

* FALLING TRIP AT CODE 16
.control
alter vcode4 dc = 1
let trip_edge = 1
let trip_lo = 0.90
let trip_hi = 1.00
let trip_offset = 0.06
let trip_settle = 0.5u
let trip_hold = 3u
let trip_resolution = 0.2m
let trip_limit = 14
.endc
.include trip_search.spice
.control
let step_fall = trip_v
let step_ok = trip_ok
let trip_edge = 0
let trip_lo = 0.90
let trip_hi = 1.00
.endc

* RISING TRIP
.include trip_search.spice

* STEPS
* Case 1 holds the rail 5 mV above the falling trip, reached from 60 mV above (uv at 0). Case 2
* holds it 5 mV below the rising trip, reached from 60 mV below the falling trip (uv at 1). The
* supply and the logic supply step together on vstep by 100 mV in 1 ns towards 1.8 V at 3.5 us and
* back at 4.5 us, so that they stay within 1.62 to 1.98 V. At 1.8 V they step down in one run and up
* in another. A case flips when uv crosses half the supply between 2.5 us and 6 us.
.control
if step_ok gt 0
  if trip_ok gt 0
    let step_rise = trip_v
    let step_flips_good = 0
    let step_flips_bad = 0
    let step_cases = 0
    let step_kick = 0
    let step_nominal = @vsupply[dc]
    let step_first = -1
    let step_turn = 2
    let step_runs = 2
    if step_nominal lt 1.799
      let step_first = 1
      let step_turn = 0
      let step_runs = 1
    end
    if step_nominal gt 1.801
      let step_turn = 0
      let step_runs = 1
    end
    let step_d = 0
    while step_d lt step_runs
      let step_by = 0.1*(step_first + step_turn*step_d)
      alter vstep pwl = [ 0 0 3.5u 0 3.501u $&step_by 4.5u $&step_by 4.501u 0 6u 0 ]
      let step_case = 1
      while step_case le 2
        if step_case = 1
          let step_level = step_fall + 0.005
          let step_start = step_fall + 0.060
        else
          let step_level = step_rise - 0.005
          let step_start = step_fall - 0.060
        end
        alter vrail pwl = [ 0 $&step_start 0.5u $&step_start 1.5u $&step_level 6u $&step_level ]
        tran 2n 6u 0 2n
        let step_uv = v(uv) - v(vdd)/2
        meas tran step_uv_max max step_uv from=2.5u to=6u
        meas tran step_uv_min min step_uv from=2.5u to=6u
        meas tran step_tap_before find v(xdut.tap) at=3.49u
        let step_tap_move = abs(v(xdut.tap) - step_tap_before)
        meas tran step_tap_kick max step_tap_move from=3.49u to=6u
        set step_s_max = "$&step_uv_max"
        set step_s_min = "$&step_uv_min"
        set step_s_kick = "$&step_tap_kick"
        destroy all
        let step_max = $step_s_max
        let step_min = $step_s_min
        let step_this_kick = $step_s_kick
        if step_case = 1
          if step_max gt 0
            let step_flips_good = step_flips_good + 1
          end
        else
          if step_min lt 0
            let step_flips_bad = step_flips_bad + 1
          end
        end
        if step_this_kick gt step_kick
          let step_kick = step_this_kick
        end
        let step_cases = step_cases + 1
        let step_case = step_case + 1
      end
      let step_d = step_d + 1
    end
    let step_kick_mv = step_kick*1e3

    * PRESET RELEASE INSIDE THE BAND
    * The rail sits 1 mV above the falling trip, reached from above (uv at 0), then 1 mV below it,
    * reached from below (uv at 1). preset is high from 2.5 us to 2.7 us, as in a trim trial, and
    * after 4 us uv must read 0 and 1, because a released stage decides on the falling trip.
    alter vstep pwl = [ 0 0 6u 0 ]
    alter vpreset_level pwl = [ 0 0 2.5u 0 2.501u 1 2.7u 1 2.701u 0 6u 0 ]
    let preset_errors = 0
    let step_case = 1
    while step_case le 2
      if step_case = 1
        let step_level = step_fall + 0.001
        let step_start = step_fall + 0.060
      else
        let step_level = step_fall - 0.001
        let step_start = step_fall - 0.060
      end
      alter vrail pwl = [ 0 $&step_start 0.5u $&step_start 1.5u $&step_level 4u $&step_level ]
      tran 2n 4u 0 2n
      let step_uv = v(uv) - v(vdd)/2
      meas tran preset_uv_max max step_uv from=2.75u to=4u
      meas tran preset_uv_end find step_uv at=4u
      set step_s_max = "$&preset_uv_max"
      set step_s_end = "$&preset_uv_end"
      destroy all
      let preset_max = $step_s_max
      let preset_end = $step_s_end
      if step_case = 1
        if preset_max gt 0
          let preset_errors = preset_errors + 1
        end
      else
        if preset_end lt 0
          let preset_errors = preset_errors + 1
        end
      end
      let step_case = step_case + 1
    end
    let step_flips = step_flips_good + step_flips_bad
    echo "vth_fall_v = $&step_fall"
    echo "vth_rise_v = $&step_rise"
    echo "cases = $&step_cases"
    echo "flips = $&step_flips"
    echo "flips_rail_good = $&step_flips_good"
    echo "flips_rail_bad = $&step_flips_bad"
    echo "tap_kick_mv = $&step_kick_mv"
    echo "preset_errors = $&preset_errors"
  end
end
.endc
.end
