* sampler pedestal with the comparator input as load

* supplies and levels
vdda vdda 0 {vdd}
vcm vcm 0 1.5

* phases at vdda levels, true and complement, 100 ps edges
* The ramp gate is closed for the first 5 ns, as at the end of a frame, so that the
* input gate has to track the full step from 2.4875 V to the input.
* Only the channel under test tracks, and the other two gates stay off.
.param trk0_level = {channel == 0 ? vdd : 0}
.param trk1_level = {channel == 1 ? vdd : 0}
.param trkc_level = {channel == 2 ? vdd : 0}
vtrk0 trk0_in 0 pwl(0 0 10n 0 10.1n {trk0_level} 410n {trk0_level} 410.1n 0)
vtrk0b trk0b_in 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd - trk0_level} 410n {vdd - trk0_level} 410.1n {vdd})
vtrk1 trk1_in 0 pwl(0 0 10n 0 10.1n {trk1_level} 410n {trk1_level} 410.1n 0)
vtrk1b trk1b_in 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd - trk1_level} 410n {vdd - trk1_level} 410.1n {vdd})
vtrkc trkc_in 0 pwl(0 0 10n 0 10.1n {trkc_level} 410n {trkc_level} 410.1n 0)
vtrkcb trkcb_in 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd - trkc_level} 410n {vdd - trkc_level} 410.1n {vdd})
vtop top_in 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
vtopb topb_in 0 pwl(0 0 400n 0 400.1n {vdd})
vrmp rmp_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 430n 0 430.1n {vdd})
vrmpb rmpb_in 0 pwl(0 0 5n 0 5.1n {vdd} 430n {vdd} 430.1n 0)
rtrk0 trk0_in trk0 1k
rtrk0b trk0b_in trk0b 1k
rtrk1 trk1_in trk1 1k
rtrk1b trk1b_in trk1b 1k
rtrkc trkc_in trkc 1k
rtrkcb trkcb_in trkcb 1k
rtop top_in top 1k
rtopb topb_in topb 1k
rrmp rmp_in rmp 1k
rrmpb rmpb_in rmpb 1k

xdut vin0 vin1 vcal ramp topp trk0 trk0b trk1 trk1b trkc trkcb rmp rmpb top topb vcm vdda 0 sampler

* The comparator's input device on the top plate, with its half of the 100 uA tail, so
* that its source follows the gate as in the preamplifier
xmi vdda topp tail 0 sg13_hv_nmos w=48u l=1.5u ng=12
itail tail 0 50u

.include $ROOT/bench/sampler_measure.inc

.end
