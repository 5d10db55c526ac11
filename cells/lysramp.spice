* lysramp analog top

.subckt lysramp vdda vssa vddd vin0 vin1 vcal vcm vstart vref ibias trk0 trk1 trkc top irst rmp dn up
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp

* phase shifters
xup_trk0 trk0 trk0_h trk0b_h vdda vddd vssa level_up
xup_trk1 trk1 trk1_h trk1b_h vdda vddd vssa level_up
xup_trkc trkc trkc_h trkcb_h vdda vddd vssa level_up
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
xsampler vin0 vin1 vcal ramp topp trk0_h trk0b_h trk1_h trk1b_h trkc_h trkcb_h
+ rmp_h rmpb_h top_h topb_h vcm vdda vssa sampler
xcomparator topp vcm cmp_h ib_comp vdda vssa comparator
xdown cmp_h cmp vdda vddd vssa level_down

* ramp generator
xbias ibias ib_comp ib_int ib_vtoi vdda vssa bias
xvtoi vref trim0_h trim0b_h trim1_h trim1b_h trim2_h trim2b_h trim3_h trim3b_h trim4_h trim4b_h
+ trim5_h trim5b_h ib_vtoi iref pcas vdda vssa vtoi
xsource iref pcas sum dn_h dnb_h up_h upb_h vcm vdda vssa ramp_source
xcore sum ramp vcm vstart irst_h irstb_h ib_int vdda vssa ramp_core

.ends lysramp
