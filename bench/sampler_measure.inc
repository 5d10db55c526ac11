* sampler measurement: input, ramp, pedestal, plate gain, tracking and path differences

* inputs and ramp through their source impedances; the ramp falls to the input level at
* 0.546875 mV/ns after 500 ns. channel selects the gate that tracks (0 vin0, 1 vin1, 2 vcal),
* and the input under test sits at vin_level.
.param vin_level = 1.70
.param channel = 0
.param ramp_end = {500n + (2.4875 - vin_level) / 0.546875e6}
vin0 vin0_source 0 {vin_level}
rin0 vin0_source vin0 1k
vin1 vin1_source 0 {vin_level}
rin1 vin1_source vin1 1k
vcal vcal_source 0 {channel == 2 ? vin_level : 1.70}
rcal vcal_source vcal 50
vramp ramp_source 0 pwl(0 2.4875 500n 2.4875 {ramp_end} {vin_level})
rramp ramp_source ramp 1k

.save v(topp) v(vin0) v(vin0_source) v(xdut.bottom)

* The run ends 50 ns after the ramp reaches the input level, where the top plate is read.
.tran 0.1n {ramp_end + 50n} 0 1n

.control
run

* read the top plate after the handover and at the input level
let level = v(vin0_source)[0]
let last = length(time) - 1
meas tran top_held find v(topp) at=480n
let top_crossing = v(topp)[last]
meas tran bottom_tracked find v(xdut.bottom) at=399n
meas tran input_level find v(vin0) at=399n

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

* Track the same level through vin1 and then vcal, keeping this run's mismatch, and print
* each held level against vin0's, read as the converter reads it
set offset_vin0 = $&sampler_offset
alterparam channel = 1
reset
run
let last = length(time) - 1
let path_vin1 = -(v(topp)[last] - 1.5) * 1000 - $offset_vin0
echo "path_vin1_mv = $&path_vin1"

alterparam channel = 2
reset
run
let last = length(time) - 1
let path_vcal = -(v(topp)[last] - 1.5) * 1000 - $offset_vin0
echo "path_vcal_mv = $&path_vcal"
.endc
