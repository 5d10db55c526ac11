lysramp analog supply power over one frame

.param vin_level = 1.70
.param trim_code = 26

* input level
vin_src vin_drive 0 pwl(0 0 100n {vin_level})

* converter, controller and frame stimulus
.include $ROOT/bench/frame.inc

.control
save i(vdda_src) v(vdda)
tran 1n 13255n 0 5n

* average vdda power over the frame after reset release
let supply_power = -v(vdda) * i(vdda_src)
meas tran power_w avg supply_power from=7002.5n to=13252.5n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"
.endc
.end
