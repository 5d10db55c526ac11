* sampler pedestal and tracking

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 1.5
ibias vdda ibias 10u

* controller phases at vddd
* Start with the ramp connected, as a frame ends, so that the input gate has
* to track the full step from 2.4875 V to the input.
* Only the channel under test tracks, and the other two gates stay off through their shifters.
.param trk0_level = {channel == 0 ? vddd : 0}
.param trk1_level = {channel == 1 ? vddd : 0}
.param trkc_level = {channel == 2 ? vddd : 0}
vtrk0 trk0_logic 0 pwl(0 0 10n 0 10.1n {trk0_level} 410n {trk0_level} 410.1n 0)
vtrk1 trk1_logic 0 pwl(0 0 10n 0 10.1n {trk1_level} 410n {trk1_level} 410.1n 0)
vtrkc trkc_logic 0 pwl(0 0 10n 0 10.1n {trkc_level} 410n {trkc_level} 410.1n 0)
vtop top_logic 0 pwl(0 {vddd} 400n {vddd} 400.1n 0)
vrmp rmp_logic 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 430n 0 430.1n {vddd})
rtrk0 trk0_logic trk0_in 1k
rtrk1 trk1_logic trk1_in 1k
rtrkc trkc_logic trkc_in 1k
rtop top_logic top_in 1k
rrmp rmp_logic rmp_in 1k
xup_trk0 trk0_in trk0 trk0b vdda vddd 0 level_up
xup_trk1 trk1_in trk1 trk1b vdda vddd 0 level_up
xup_trkc trkc_in trkc trkcb vdda vddd 0 level_up
xup_top top_in top topb vdda vddd 0 level_up
xup_rmp rmp_in rmp rmpb vdda vddd 0 level_up

xdut vin0 vin1 vcal ramp topp trk0 trk0b trk1 trk1b trkc trkcb rmp rmpb top topb vcm vdda 0 sampler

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
