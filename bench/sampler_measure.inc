* sampler measurement: input, ramp, pedestal, plate gain and tracking

* input and ramp through 1 kOhm; the ramp falls to the input level at 0.546875 mV/ns after 500 ns
.param vin_level = 1.70
.param ramp_end = {500n + (2.4875 - vin_level) / 0.546875e6}
vin vin_source 0 {vin_level}
rin vin_source vin 1k
vramp ramp_source 0 pwl(0 2.4875 500n 2.4875 {ramp_end} {vin_level})
rramp ramp_source ramp 1k

.save v(topp) v(vin) v(vin_source) v(xdut.bottom)

* The run ends 50 ns after the ramp reaches the input level, where the top plate is read.
.tran 0.1n {ramp_end + 50n} 0 1n

.control
run

* read the top plate after the handover and at the input level
let level = v(vin_source)[0]
let last = length(time) - 1
meas tran top_held find v(topp) at=480n
let top_crossing = v(topp)[last]
meas tran bottom_tracked find v(xdut.bottom) at=399n
meas tran input_level find v(vin) at=399n

* time the bottom plate to settle within half an LSB after trk rises
let settle_level = level + 0.68e-3
meas tran settled when v(xdut.bottom)=$&settle_level fall=1

* pedestal against 1.5 + 2.4875 V - level
let pedestal = (top_held - 1.5 - 2.4875 + level) * 1000

* a higher top plate at the crossing delays the fall crossing, which reads a lower input
let sampler_offset = -(top_crossing - 1.5) * 1000
let track_error = (bottom_tracked - input_level) * 1000
let track_settle = settled * 1e9 - 10

* top-plate swing over ramp swing, set by the top-plate parasitics
let plate_gain = (top_held - top_crossing) / (2.4875 - level)

echo "pedestal_mv = $&pedestal"
echo "sampler_offset_mv = $&sampler_offset"
echo "track_error_mv = $&track_error"
echo "plate_gain = $&plate_gain"
echo "track_settle_ns = $&track_settle"
.endc

