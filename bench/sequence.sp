lysramp frames in sequence without reset

.param vin_level = 1.70
.param trim_code = 26

* input level
vin_src vin_drive 0 pwl(0 0 100n {vin_level})

* converter, controller and frame stimulus
.include $ROOT/bench/frame.inc

.control
save v(valid) v(over) v(under) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
+ v(channel0) v(channel1) v(cal_done)

* frames and release are set by the bench, release to the value of the frame stimulus's .param
let frames = 2
let release = 7000e-9
let stop_time = release + frames * 6250e-9 + 60e-9
tran 1n $&stop_time 0 5n

* Read each frame's result 40 ns after the edge that latches it (cycle 3 of the next frame)
let frame_number = 1
while frame_number le frames
  let read_time = release + 2.5e-9 + frame_number * 6250e-9 + 40e-9
  let index = floor(mean(time lt read_time) * length(time) + 0.5)
  set frame = index
.include $ROOT/bench/frame_outputs.inc
  let channel = (v(channel0)[index] gt 0.5) + 2 * (v(channel1)[index] gt 0.5)
  let done = v(cal_done)[index] gt 0.5
  set number = "$&frame_number"
  echo "frame{$number}_count = $&count"
  echo "frame{$number}_code = $&code"
  echo "frame{$number}_valid = $&valid_bit"
  echo "frame{$number}_channel = $&channel"
  echo "frame{$number}_cal_done = $&done"
  let frame_number = frame_number + 1
end
.endc
.end
