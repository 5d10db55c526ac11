* level_up testbench

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input from a vddd-level source through 1 kOhm
vstim stim 0 pwl(0 0 5n 0 5.1n {vddd} 25n {vddd} 25.1n 0)
rstim stim in 1k

xdut in out outb vdda vddd 0 level_up

* 100 fF loads, 1.5 fF/um2
xload_out out 0 cap_cmim w=8.16u l=8.16u
xload_outb outb 0 cap_cmim w=8.16u l=8.16u

.save v(in) v(out) v(outb) v(vdda) v(vddd)

.control
tran 5p 45n

* take thresholds from the supplies
let high_side = v(vdda)[0]
let low_side = v(vddd)[0]
let out_mid = high_side / 2
let in_mid = low_side / 2

* measure delays from the input crossing vddd/2 to the outputs crossing vdda/2
meas tran rise_out trig v(in) val=$&in_mid rise=1 targ v(out) val=$&out_mid rise=1
meas tran rise_outb trig v(in) val=$&in_mid rise=1 targ v(outb) val=$&out_mid fall=1
meas tran fall_out trig v(in) val=$&in_mid fall=1 targ v(out) val=$&out_mid fall=1
meas tran fall_outb trig v(in) val=$&in_mid fall=1 targ v(outb) val=$&out_mid rise=1

* read settled levels
meas tran out_high find v(out) at=20n
meas tran outb_low find v(outb) at=20n
meas tran out_low find v(out) at=44n
meas tran outb_high find v(outb) at=44n

* pick the worst of out and outb
let delay_rise = rise_out * 1e9
if rise_outb * 1e9 > delay_rise
  let delay_rise = rise_outb * 1e9
end
let delay_fall = fall_out * 1e9
if fall_outb * 1e9 > delay_fall
  let delay_fall = fall_outb * 1e9
end
let level_high = out_high
if outb_high < level_high
  let level_high = outb_high
end
let level_low = out_low
if outb_low > level_low
  let level_low = outb_low
end
let swing = level_high / high_side * 100
if (1 - level_low / high_side) * 100 < swing
  let swing = (1 - level_low / high_side) * 100
end

echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "swing_pct = $&swing"
.endc

.end
