lysramp two frames without reset

.param vin_first = 2.35
.param vin_second = 1.05
.param trim_code = 26

* Step the input while the first frame converts, long after its sample is held
vin_src vin_drive 0 pwl(0 0 100n {vin_first} 10000n {vin_first} 10100n {vin_second})

* converter, controller and frame stimulus
.include $ROOT/bench/frame.inc

.control
save v(valid) v(over) v(under) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
+ v(xadc.ramp) v(cmp)
tran 1n 19570n 0 5n

* Read the outputs latched by each frame. The first frame starts on the clock
* edge at 7002.5 ns and latches at 13267.5 ns, the second at 19517.5 ns.
let first = floor(mean(time lt 13300e-9) * length(time) + 0.5)
let second = length(time) - 1
foreach frame first second
.include $ROOT/bench/frame_outputs.inc
  echo "{$frame}_count = $&count"
  echo "{$frame}_code = $&code"
  echo "{$frame}_valid = $&valid_bit"
  echo "{$frame}_over = $&over_bit"
  echo "{$frame}_under = $&under_bit"
end
.endc
.end
