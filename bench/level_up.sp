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

.tran 5p 45n

* delays from the input crossing vddd/2 to the outputs crossing vdda/2
.meas tran rise_out trig v(in) val={vddd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran rise_outb trig v(in) val={vddd/2} rise=1 targ v(outb) val={vdd/2} fall=1
.meas tran fall_out trig v(in) val={vddd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran fall_outb trig v(in) val={vddd/2} fall=1 targ v(outb) val={vdd/2} rise=1

* settled levels
.meas tran supply find v(vdda) at=20n
.meas tran out_high find v(out) at=20n
.meas tran outb_low find v(outb) at=20n
.meas tran out_low find v(out) at=44n
.meas tran outb_high find v(outb) at=44n

.save v(in) v(out) v(outb) v(vdda)

.control
run
let delay_rise = max(rise_out, rise_outb) * 1e9
let delay_fall = max(fall_out, fall_outb) * 1e9
let high = min(out_high, outb_high) / supply
let low = max(out_low, outb_low) / supply
let swing = min(high, 1 - low) * 100
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "swing_pct = $&swing"
.endc

.end
