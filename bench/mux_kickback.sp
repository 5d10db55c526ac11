* multiplexer kickback into the unselected input

* The other input holds 1.0 V or 2.4 V (history 0 or 1), and the selected one 1.0 V, so
* that the bottom plate steps by 1.49 V when tracking starts. The ramp covers the bottom
* plate's whole swing down to 0.91 V.
.param selected = 0
.param selected_level = 1.0
.param ramp_low = 0.91
.param history = 0
.param other_from = {1.0 + 1.4 * history}
.param other_to = {other_from}
.param step_at = 200n
.include $ROOT/bench/mux_frame.inc

.control
* run both levels of the unselected input with each input selected in turn
* Its disturbance is read from 50 ns after each phase edge: while the other input tracks
* (60 ns to 400 ns) and from 50 ns after the ramp gate closes to the end.
set disturbed = 0
foreach chosen 0 1
  foreach case 0 1
    alterparam selected = $chosen
    alterparam history = $case
    reset
    run
    if $chosen = 0
      let other = v(vin1)
      let level = v(vin1_source)
    else
      let other = v(vin0)
      let level = v(vin0_source)
    end
    meas tran track_most max other from=60n to=400n
    meas tran track_least min other from=60n to=400n
    meas tran ramp_most max other from=480n
    meas tran ramp_least min other from=480n
    let level_v = level[0]
    let worst = track_most - level_v
    if level_v - track_least > worst
      let worst = level_v - track_least
    end
    if ramp_most - level_v > worst
      let worst = ramp_most - level_v
    end
    if level_v - ramp_least > worst
      let worst = level_v - ramp_least
    end
    let worst = worst * 1000
    echo "mux_kickback: vin$chosen selected, other input at $&level_v V: disturbed by $&worst mV"
    if worst > $disturbed
      set disturbed = $&worst
    end
  end
end
echo "kickback_mv = $disturbed"
.endc

.end
