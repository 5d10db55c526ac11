* lysramp controller in d_cosim
* signoff replaces $ROOT with the project root, so a deck written by a script must put the absolute root in its place.

.subckt ctrl clk rst_n cmp sel cal_req trk0 trk1 trkc top irst rmp dn up valid over under
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ channel0 channel1 cal_done

* Sample inputs at half vddd
ainputs [clk rst_n cmp sel cal_req] [dclk drst_n dcmp dsel dcal_req] ctrl_input
.model ctrl_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Run the controller
* The wrapper maps its vectors most significant bit first, so the ports are
* listed from the top bit down.
acontroller [dclk drst_n dcmp dsel dcal_req]
+ [dtrk0 dtrk1 dtrkc dtop dirst drmp ddn dup dvalid dover dunder
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  dcount11 dcount10 dcount9 dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0
+  dchannel1 dchannel0 dcal_done]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/rtl/lysramp_ctrl_cosim.so" delay=100p

* Drive outputs at vddd
aoutputs
+ [dtrk0 dtrk1 dtrkc dtop dirst drmp ddn dup dvalid dover dunder
+  dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9
+  dcount0 dcount1 dcount2 dcount3 dcount4 dcount5 dcount6 dcount7 dcount8 dcount9 dcount10 dcount11
+  dchannel0 dchannel1 dcal_done]
+ [trk0 trk1 trkc top irst rmp dn up valid over under
+  code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+  count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+  channel0 channel1 cal_done]
+ ctrl_output
.model ctrl_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.ends ctrl
