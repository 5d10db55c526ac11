lysramp analog supply power over one frame

.param vin_level = 1.70
.param trim_code = 26

* converter, controller and frame stimulus
.include $ROOT/bench/frame.inc

.control
save i(vdda_src) v(vdda)
tran 1n 10255n 0 5n

* average vdda power over the frame after reset release
let supply_power = -v(vdda) * i(vdda_src)
meas tran power_w avg supply_power from=4002.5n to=10252.5n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"
.endc
.end
