* multiplexer crosstalk into the held level

* History of the other input: 0 holds it at 1.0 V, 1 and 2 step it up and down during
* tracking (200 ns), 3 and 4 up and down during the ramp (1000 ns). The ramp stops at the
* selected level, where the comparator reads the top plate.
.param selected = 0
.param selected_level = 1.70
.param ramp_low = {selected_level}
.param history = 0
.param other_from = {history == 2 || history == 4 ? 2.4 : 1.0}
.param other_to = {history == 0 ? 1.0 : 3.4 - other_from}
.param step_at = {history < 3 ? 200n : 1000n}
.include $ROOT/bench/mux_frame.inc

.control
* run every history with each input selected in turn
* The top plate is read after the sample (480 ns, bottom plate on the ramp at 2.4875 V) and
* at the ramp's end, in uV from 1.5 V, because a control variable keeps six digits. A static
* level of the other input reaches the held level only through the step runs, which end at
* 2.4 V or 1.0 V.
set moved = 0
foreach chosen 0 1
  set sample_least = 1e9
  set sample_most = -1e9
  set end_least = 1e9
  set end_most = -1e9
  foreach case 0 1 2 3 4
    alterparam selected = $chosen
    alterparam history = $case
    reset
    run
    meas tran top_sample find v(topp) at=480n
    let last = length(time) - 1
    let sample_uv = (top_sample - 1.5) * 1e6
    let end_uv = (v(topp)[last] - 1.5) * 1e6
    let gain = (top_sample - v(topp)[last]) / (2.4875 - v(ramp_source)[last])
    echo "mux_crosstalk: vin$chosen selected, history $case: top plate $&sample_uv uV after the sample, $&end_uv uV at the ramp's end"
    if sample_uv < $sample_least
      set sample_least = $&sample_uv
    end
    if sample_uv > $sample_most
      set sample_most = $&sample_uv
    end
    if end_uv < $end_least
      set end_least = $&end_uv
    end
    if end_uv > $end_most
      set end_most = $&end_uv
    end
  end

  * refer the larger spread to the input through the plate gain
  let spread = ($sample_most - $sample_least) / gain / 1000
  let spread_end = ($end_most - $end_least) / gain / 1000
  if spread_end > spread
    let spread = spread_end
  end
  echo "mux_crosstalk: vin$chosen selected, held level moves by $&spread mV"
  if spread > $moved
    set moved = $&spread
  end
end
echo "crosstalk_mv = $moved"
.endc

.end
