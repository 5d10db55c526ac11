* sampler pedestal with the comparator input as load

* supplies and levels
vdda vdda 0 {vdd}
vcm vcm 0 1.5

* phases at vdda levels, true and complement, 100 ps edges
* The ramp gate is closed for the first 5 ns, as at the end of a frame, so that the
* input gate has to track the full step from 2.4875 V to the input.
vtrk trk_in 0 pwl(0 0 10n 0 10.1n {vdd} 410n {vdd} 410.1n 0)
vtrkb trkb_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 410n 0 410.1n {vdd})
vtop top_in 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
vtopb topb_in 0 pwl(0 0 400n 0 400.1n {vdd})
vrmp rmp_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 430n 0 430.1n {vdd})
vrmpb rmpb_in 0 pwl(0 0 5n 0 5.1n {vdd} 430n {vdd} 430.1n 0)
rtrk trk_in trk 1k
rtrkb trkb_in trkb 1k
rtop top_in top 1k
rtopb topb_in topb 1k
rrmp rmp_in rmp 1k
rrmpb rmpb_in rmpb 1k

xdut vin ramp topp trk trkb rmp rmpb top topb vcm vdda 0 sampler

* The comparator's input device on the top plate, with its half of the 100 uA tail, so
* that its source follows the gate as in the preamplifier
xmi vdda topp tail 0 sg13_hv_nmos w=48u l=1.5u ng=12
itail tail 0 50u

.include $ROOT/bench/sampler_measure.inc

.end
