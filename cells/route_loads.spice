* lysramp route loads between blocks

* Estimated loads of the routes between the blocks, which stay until the macro's extraction
* replaces them. They sit apart from cells/lysramp.spice, whose LVS would refuse ideal
* capacitors. The decks instantiate them beside the blocks that they join.
*
* The lengths come from the drawn pins on the macro's floorplan: ramp_core at the foot of the
* ramp generator's column with ramp_source above it across a 5 um channel, the sampler 5 um
* east of ramp_source over ramp_core's north-east corner, the comparator 5 um east of the
* sampler, and the level shifters along the east edge, so that every phase line arrives from
* the east. A Metal3 to Metal5 route of 0.3 um over partly wired ground carries 0.1 fF/um
* (the kit's extraction rules give 0.066 fF/um over field and 0.12 fF/um over Metal2). A
* neighbour on its own track adds 37.7 aF/um / (space - 0.045 um) on Metal3 and about
* 53 aF/um / space on Metal5.

* ramp: ramp_core's north pin up through the channel and east under the sampler to its south
* pin, about 57 um, the last 10 um beside rmp at 0.7 um space
.subckt route_ramp ramp rmp vssa
cw_ramp ramp vssa 5.7f
cc_ramp_rmp ramp rmp 0.6f
.ends route_ramp

* sum: ramp_core's north pin up the gap between ramp_source and the sampler to ramp_source's
* east pin, about 54 um. Its last 20 um run beside dnb (0.8 um pitch, 0.5 um space) and, behind
* it, dn (1.6 um pitch), where the phase lines land on ramp_source's east edge.
.subckt route_sum sum dn dnb vssa
cw_sum sum vssa 5.4f
cc_sum_dnb sum dnb 1.7f
cc_sum_dn sum dn 0.6f
.ends route_sum

* topp and vcm into the comparator: the top plate leaves the sampler's east edge in Metal5 and
* runs east and up to the comparator's inp pin, about 40 um, as a pair with vcm into inn at
* 1 um pitch. Where it leaves the sampler it passes top and topb for about 10 um as they turn
* into the sampler's south-east corner, top on the nearer track.
.subckt route_inputs topp vcm top topb vssa
cw_topp topp vssa 4f
cw_vcm vcm vssa 4f
cc_topp_vcm topp vcm 2.9f
cc_topp_top topp top 0.5f
cc_topp_topb topp topb 0.3f
.ends route_inputs

* phase lines from the level shifters across the macro to their switches
.subckt route_phases trk0 trk0b trk1 trk1b trkc trkcb top topb irst irstb rmp rmpb dn dnb up upb vssa
cw_trk0 trk0 vssa 30f
cw_trk0b trk0b vssa 30f
cw_trk1 trk1 vssa 30f
cw_trk1b trk1b vssa 30f
cw_trkc trkc vssa 30f
cw_trkcb trkcb vssa 30f
cw_top top vssa 30f
cw_topb topb vssa 30f
cw_irst irst vssa 30f
cw_irstb irstb vssa 30f
cw_rmp rmp vssa 30f
cw_rmpb rmpb vssa 30f
cw_dn dn vssa 30f
cw_dnb dnb vssa 30f
cw_up up vssa 30f
cw_upb upb vssa 30f
.ends route_phases

* trim lines from their shifters to vtoi's switches
.subckt route_trims trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b vssa
cw_trim0 trim0 vssa 20f
cw_trim0b trim0b vssa 20f
cw_trim1 trim1 vssa 20f
cw_trim1b trim1b vssa 20f
cw_trim2 trim2 vssa 20f
cw_trim2b trim2b vssa 20f
cw_trim3 trim3 vssa 20f
cw_trim3b trim3b vssa 20f
cw_trim4 trim4 vssa 20f
cw_trim4b trim4b vssa 20f
cw_trim5 trim5 vssa 20f
cw_trim5b trim5b vssa 20f
.ends route_trims

* comparator's output to level_down
.subckt route_output out vssa
cw_out out vssa 20f
.ends route_output

* bias currents, iref and the cascode bias from vtoi to ramp_source
.subckt route_bias iref pcas ib_comp ib_int ib_vtoi vssa
cw_iref iref vssa 20f
cw_pcas pcas vssa 20f
cw_ib_comp ib_comp vssa 20f
cw_ib_int ib_int vssa 20f
cw_ib_vtoi ib_vtoi vssa 20f
.ends route_bias

* Every route of the converter, on the nets of cells/lysramp.spice
.subckt lysramp_routes ramp sum topp vcm trk0 trk0b trk1 trk1b trkc trkcb top topb irst irstb rmp rmpb dn dnb up upb
+ trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b
+ iref pcas cmp ib_comp ib_int ib_vtoi vssa
xramp ramp rmp vssa route_ramp
xsum sum dn dnb vssa route_sum
xinputs topp vcm top topb vssa route_inputs
xphases trk0 trk0b trk1 trk1b trkc trkcb top topb irst irstb rmp rmpb dn dnb up upb vssa route_phases
xtrims trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b vssa route_trims
xoutput cmp vssa route_output
xbias iref pcas ib_comp ib_int ib_vtoi vssa route_bias
.ends lysramp_routes
