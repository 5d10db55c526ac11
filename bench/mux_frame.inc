* sampler frame with both inputs, for the multiplexer decks

* supplies and levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 1.5
ibias vdda ibias 10u

* controller phases at vddd: the selected gate tracks from 10 ns to 410 ns, the calibration
* gate stays off, and the ramp gate is closed for the first 5 ns, as at the end of a frame
.param trk0_level = {selected == 0 ? vddd : 0}
.param trk1_level = {selected == 1 ? vddd : 0}
vtrk0 trk0_logic 0 pwl(0 0 10n 0 10.1n {trk0_level} 410n {trk0_level} 410.1n 0)
vtrk1 trk1_logic 0 pwl(0 0 10n 0 10.1n {trk1_level} 410n {trk1_level} 410.1n 0)
vtrkc trkc_logic 0 0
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

* Inputs through 1 kOhm and vcal through 50 Ohm. The selected input holds selected_level,
* and the other one moves from other_from to other_to in 1 ns at step_at.
.param level0_from = {selected == 0 ? selected_level : other_from}
.param level0_to = {selected == 0 ? selected_level : other_to}
.param level1_from = {selected == 1 ? selected_level : other_from}
.param level1_to = {selected == 1 ? selected_level : other_to}
vin0 vin0_source 0 pwl(0 {level0_from} {step_at} {level0_from} {step_at + 1n} {level0_to})
vin1 vin1_source 0 pwl(0 {level1_from} {step_at} {level1_from} {step_at + 1n} {level1_to})
rin0 vin0_source vin0 1k
rin1 vin1_source vin1 1k
vcal vcal_source 0 1.70
rcal vcal_source vcal 50

* ramp through 1 kOhm from 2.4875 V at 0.546875 mV/ns after 500 ns down to ramp_low, then
* held for 50 ns
.param ramp_end = {500n + (2.4875 - ramp_low) / 0.546875e6}
vramp ramp_source 0 pwl(0 2.4875 500n 2.4875 {ramp_end} {ramp_low})
rramp ramp_source ramp 1k

xdut vin0 vin1 vcal ramp topp trk0 trk0b trk1 trk1b trkc trkcb rmp rmpb top topb vcm vdda 0 sampler

* comparator load
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u
xload_vtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp topp vcm out ib_comp vdda 0 comparator
xdown out cmp vdda vddd 0 level_down

* estimated routes to the comparator, from the ramp and from the phase shifters
.include $ROOT/cells/route_loads.spice
xroute_inputs topp vcm top topb 0 route_inputs
xroute_ramp ramp rmp 0 route_ramp
xroute_phases trk0 trk0b trk1 trk1b trkc trkcb top topb 0 vdda rmp rmpb 0 vdda 0 vdda 0 route_phases

.save v(topp) v(vin0) v(vin1) v(vin0_source) v(vin1_source) v(ramp_source) v(xdut.bottom)
.tran 0.1n {ramp_end + 50n} 0 4n
