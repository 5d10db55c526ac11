* sampler pedestal and tracking

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 1.5
ibias vdda ibias 10u

* input and ramp through 1 kOhm; the ramp falls to the input level after 500 ns
vin vin_source 0 1.70
rin vin_source vin 1k
vramp ramp_source 0 pwl(0 2.4875 500n 2.4875 1940n 1.70)
rramp ramp_source ramp 1k

* controller phases at vddd
* Start with the ramp connected, as a frame ends, so that the input gate has
* to track the full step from 2.4875 V to the input.
vtrk trk_logic 0 pwl(0 0 10n 0 10.1n {vddd} 410n {vddd} 410.1n 0)
vtop top_logic 0 pwl(0 {vddd} 400n {vddd} 400.1n 0)
vrmp rmp_logic 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 430n 0 430.1n {vddd})
rtrk trk_logic trk_in 1k
rtop top_logic top_in 1k
rrmp rmp_logic rmp_in 1k
xup_trk trk_in trk trkb vdda vddd 0 level_up
xup_top top_in top topb vdda vddd 0 level_up
xup_rmp rmp_in rmp rmpb vdda vddd 0 level_up

xdut vin ramp topp trk trkb rmp rmpb top topb vcm vdda 0 sampler

* comparator load
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u
xload_vtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp topp vcm out ib_comp vdda 0 comparator
xdown out cmp vdda vddd 0 level_down

.save v(topp) v(vin) v(xdut.bottom)

.control
tran 0.1n 2000n 0 1n

* read the top plate after the handover and at the input level
meas tran top_held find v(topp) at=480n
meas tran top_crossing find v(topp) at=1990n
meas tran bottom_tracked find v(xdut.bottom) at=399n
meas tran input_level find v(vin) at=399n

* time the bottom plate to settle within half an LSB after trk rises
meas tran settled when v(xdut.bottom)=1.70068 fall=1

* pedestal against 1.5 + 2.4875 - 1.70 V
let pedestal = (top_held - 2.2875) * 1000

* a higher top plate at the crossing delays the fall crossing, which reads a lower input
let sampler_offset = -(top_crossing - 1.5) * 1000
let track_error = (bottom_tracked - input_level) * 1000
let track_settle = settled * 1e9 - 10

* top-plate swing over ramp swing, set by the top-plate parasitics
let plate_gain = (top_held - top_crossing) / (2.4875 - 1.70)

echo "pedestal_mv = $&pedestal"
echo "sampler_offset_mv = $&sampler_offset"
echo "track_error_mv = $&track_error"
echo "plate_gain = $&plate_gain"
echo "track_settle_ns = $&track_settle"
.endc

.end
