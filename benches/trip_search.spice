* TRIP SEARCH
* Finds one trip of the monitor at the rail pin by bisection. Each level is reached from
* trip_offset beyond the far bound of the search, so that every trial starts in the state that
* the edge leaves, and is held for trip_hold before uv is read.
* The level is reached by a 1 us ramp, not a step, because the divider's compensation overshoots
* a step of 100 mV by a few mV at the tap and would flip the decision early.
* Set before: trip_edge (1 falling, 0 rising), trip_lo, trip_hi, trip_offset, trip_settle,
* trip_hold, trip_resolution, trip_limit (the largest number of trials), and the shell variable
* trip_ov for a trip of ov instead of uv, which stays set for later searches until unset.
* Gives: trip_v and trip_trials, or an Error line and trip_ok = 0.
* The maximum step is 100 ns, because the flip inside the hold sets its own steps. On the window's
* netlist at tt the hysteresis bench read the same trips with 100 ns as with 20 ns, in 57 % of the time.
.control
let trip_ok = 1
set trip_output = uv
let trip_invert = 0
if $?trip_ov
  set trip_output = ov
  let trip_invert = 1
end
let trip_k = 0
let trip_finished = 0
let trip_pin_lo = 0
let trip_pin_hi = 0
let trip_top = trip_hi + trip_offset
let trip_bottom = trip_lo - trip_offset
while trip_finished lt 1
  if trip_k = 0
    let trip_level = trip_lo
  else
    if trip_k = 1
      let trip_level = trip_hi
    else
      let trip_level = (trip_lo + trip_hi)/2
    end
  end
  if trip_edge gt 0
    let trip_start = trip_top
  else
    let trip_start = trip_bottom
  end
  let trip_t1 = trip_settle
  let trip_t2 = trip_settle + 1e-6
  let trip_t3 = trip_t2 + trip_hold
  let trip_t0 = trip_settle*0.98
  alter vrail pwl = [ 0 $&trip_start $&trip_t1 $&trip_start $&trip_t2 $&trip_level $&trip_t3 $&trip_level ]
  tran 100n $&trip_t3
  meas tran trip_uv_before find v($trip_output) at=$&trip_t0
  let trip_last = length(v($trip_output)) - 1
  let trip_uv_after = v($trip_output)[trip_last]
  let trip_half = v(vdd)[trip_last]/2
  let trip_pin = v(rail)[trip_last]
  set trip_s_before = "$&trip_uv_before"
  set trip_s_after = "$&trip_uv_after"
  set trip_s_half = "$&trip_half"
  set trip_s_pin = "$&trip_pin"
  destroy all
  let trip_before = $trip_s_before
  let trip_after = $trip_s_after
  let trip_half = $trip_s_half
  * flagged and was_flagged read "the level lies below the trip", which is ov low.
  let trip_flagged = trip_invert
  if trip_after gt trip_half
    let trip_flagged = 1 - trip_invert
  end
  let trip_was_flagged = trip_invert
  if trip_before gt trip_half
    let trip_was_flagged = 1 - trip_invert
  end

  if trip_was_flagged = trip_edge
    echo "Error: trip search: $trip_output did not start in the state that the edge leaves (level $&trip_level V)"
    let trip_ok = 0
    let trip_finished = 1
  else
    if trip_k = 0
      if trip_flagged = 0
        echo "Error: trip search: no trip above the lower bound $&trip_lo V"
        let trip_ok = 0
        let trip_finished = 1
      end
      let trip_pin_lo = $trip_s_pin
    else
      if trip_k = 1
        if trip_flagged = 1
          echo "Error: trip search: no trip below the upper bound $&trip_hi V"
          let trip_ok = 0
          let trip_finished = 1
        end
        let trip_pin_hi = $trip_s_pin
      else
        if trip_flagged = 1
          let trip_lo = trip_level
          let trip_pin_lo = $trip_s_pin
        else
          let trip_hi = trip_level
          let trip_pin_hi = $trip_s_pin
        end
      end
    end
  end

  let trip_k = trip_k + 1
  if trip_finished lt 1
    if trip_k gt 1
      if trip_hi - trip_lo lt trip_resolution
        let trip_finished = 1
      else
        if trip_k ge trip_limit
          echo "Error: trip search: not within $&trip_resolution V after $&trip_k trials"
          let trip_ok = 0
          let trip_finished = 1
        end
      end
    end
  end
end
let trip_v = (trip_pin_lo + trip_pin_hi)/2
let trip_trials = trip_k
.endc
