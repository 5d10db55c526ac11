* lysramp analog top

.subckt lysramp vdda vssa vddd vin vcm vstart vref ibias trk top irst rmp dn up
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp

* phase shifters
xup_trk trk trk_h trkb_h vdda vddd vssa level_up
xup_top top top_h topb_h vdda vddd vssa level_up
xup_irst irst irst_h irstb_h vdda vddd vssa level_up
xup_rmp rmp rmp_h rmpb_h vdda vddd vssa level_up
xup_dn dn dn_h dnb_h vdda vddd vssa level_up
xup_up up up_h upb_h vdda vddd vssa level_up

* trim shifters
xup_trim0 trim0 trim0_h trim0b_h vdda vddd vssa level_up
xup_trim1 trim1 trim1_h trim1b_h vdda vddd vssa level_up
xup_trim2 trim2 trim2_h trim2b_h vdda vddd vssa level_up
xup_trim3 trim3 trim3_h trim3b_h vdda vddd vssa level_up
xup_trim4 trim4 trim4_h trim4b_h vdda vddd vssa level_up
xup_trim5 trim5 trim5_h trim5b_h vdda vddd vssa level_up

* front end
xsampler vin ramp topp trk_h trkb_h rmp_h rmpb_h top_h topb_h vcm vdda vssa sampler
xcomparator topp vcm cmp_h ib_comp vdda vssa comparator
xdown cmp_h cmp vdda vddd vssa level_down

* ramp generator
xbias ibias ib_comp ib_int ib_vtoi vdda vssa bias
xvtoi vref trim0_h trim0b_h trim1_h trim1b_h trim2_h trim2b_h trim3_h trim3b_h trim4_h trim4b_h
+ trim5_h trim5b_h ib_vtoi iref pcas vdda vssa vtoi
xsource iref pcas sum dn_h dnb_h up_h upb_h vcm vdda vssa ramp_source
xcore sum ramp vcm vstart irst_h irstb_h ib_int vdda vssa ramp_core

* Estimated loads of the routes between blocks, which stay until the macro is assembled. The
* phase lines run across the macro to the switches. The summing node, the ramp and the top
* plate run between drawn blocks that face each other there (ramp_source and ramp_core,
* ramp_core and the sampler, the sampler and the comparator), so their wiring is the one
* that the blocks' extraction carries.
cw_trk trk_h vssa 30f
cw_trkb trkb_h vssa 30f
cw_top top_h vssa 30f
cw_topb topb_h vssa 30f
cw_irst irst_h vssa 30f
cw_irstb irstb_h vssa 30f
cw_rmp rmp_h vssa 30f
cw_rmpb rmpb_h vssa 30f
cw_dn dn_h vssa 30f
cw_dnb dnb_h vssa 30f
cw_up up_h vssa 30f
cw_upb upb_h vssa 30f
cw_trim0 trim0_h vssa 20f
cw_trim0b trim0b_h vssa 20f
cw_trim1 trim1_h vssa 20f
cw_trim1b trim1b_h vssa 20f
cw_trim2 trim2_h vssa 20f
cw_trim2b trim2b_h vssa 20f
cw_trim3 trim3_h vssa 20f
cw_trim3b trim3b_h vssa 20f
cw_trim4 trim4_h vssa 20f
cw_trim4b trim4b_h vssa 20f
cw_trim5 trim5_h vssa 20f
cw_trim5b trim5b_h vssa 20f
cw_iref iref vssa 20f
cw_pcas pcas vssa 20f
cw_cmp_h cmp_h vssa 20f
cw_ib_comp ib_comp vssa 20f
cw_ib_int ib_int vssa 20f
cw_ib_vtoi ib_vtoi vssa 20f

.ends lysramp
