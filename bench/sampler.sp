* sampler pedestal and tracking

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 1.5
ibias vdda ibias 10u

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

* estimated routes to the comparator and from the ramp
.include $ROOT/cells/route_loads.spice
xroute_inputs topp vcm top topb 0 route_inputs
xroute_ramp ramp rmp 0 route_ramp

.include $ROOT/bench/sampler_measure.inc

.end
