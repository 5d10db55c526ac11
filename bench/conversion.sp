lysramp one conversion

.param vin_level = 1.70
.param trim_code = 26

* input level
vin_src vin_drive 0 pwl(0 0 100n {vin_level})

* converter, controller and frame stimulus
.include $ROOT/bench/frame.inc

.control
save v(valid) v(over) v(under) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
+ v(xadc.ramp) v(cmp)
tran 1n 13320n 0 5n

* keep the ramp and the comparator pulse for the datasheet's plot
wrdata conversion_wave.txt v(xadc.ramp) v(cmp)

* read the latched outputs at the end of the frame
let last = length(v(valid)) - 1
set frame = last
.include $ROOT/bench/frame_outputs.inc
echo "count = $&count"
echo "code = $&code"
echo "valid = $&valid_bit"
echo "over = $&over_bit"
echo "under = $&under_bit"
.endc
.end
