* lysramp frame stimulus

* Supplies and levels rise from zero in 100 ns. The operating point with the controller's
* bridges and the shifter latches powered does not converge, so the run starts unpowered
* and the clock starts at 7 us, once the ramp mirrors have settled: with the 100 ns supply edge
* the extracted ramp_source's currents are within 0.02% of their final values 5.9 us after the
* start at slow_hot, the slowest corner.
vdda_src vdda 0 pwl(0 0 100n {vdd})
vddd_src vddd 0 pwl(0 0 100n {vddd})

* bench levels through their source impedance
* The deck that includes this file drives vin_drive, the input of vin0.
.param vin1_level = 1.05
.param vcal_level = 1.70
rin vin_drive vin 1k
vin1_src vin1_drive 0 pwl(0 0 100n {vin1_level})
rin1 vin1_drive vin1 1k
vcal_src vcal_drive 0 pwl(0 0 100n {vcal_level})
rcal vcal_drive vcal 50
vcm_src vcm_drive 0 pwl(0 0 100n 1.5)
rcm vcm_drive vcm 50
vstart_src vstart_drive 0 pwl(0 0 100n 2.4875)
rstart vstart_drive vstart 50
vref_src vref_drive 0 pwl(0 0 100n 1.2)
rref vref_drive vref 50
ibias_src vdda ibias pwl(0 0 100n 10u)

* clock and reset at vddd
* A deck can release reset earlier, at the supply edge, by setting release.
.param release = 7000n
vclk clk 0 pulse(0 {vddd} {release-2.5n} 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 {release} 0 {release+0.1n} {vddd})

* channel select and calibration request at vddd through 1 kOhm
* sel changes from sel_first to sel_second at sel_change, and cal_req rises at cal_rise.
.param sel_first = 0
.param sel_second = 0
.param sel_change = 1
.param cal_rise = 1
vsel_src sel_drive 0 pwl(0 0 100n {sel_first*vddd} {sel_change} {sel_first*vddd} {sel_change+100n} {sel_second*vddd})
rsel sel_drive sel 1k
vcal_req_src cal_req_drive 0 pwl(0 0 {cal_rise} 0 {cal_rise+100n} {vddd})
rcal_req cal_req_drive cal_req 1k

* static trim bits
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_bit5 = {floor(trim_code/32) - 2*floor(trim_code/64)}
vtrim0 trim0_drive 0 pwl(0 0 100n {trim_bit0*vddd})
vtrim1 trim1_drive 0 pwl(0 0 100n {trim_bit1*vddd})
vtrim2 trim2_drive 0 pwl(0 0 100n {trim_bit2*vddd})
vtrim3 trim3_drive 0 pwl(0 0 100n {trim_bit3*vddd})
vtrim4 trim4_drive 0 pwl(0 0 100n {trim_bit4*vddd})
vtrim5 trim5_drive 0 pwl(0 0 100n {trim_bit5*vddd})
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k

* converter, its estimated route loads and the controller
.include $ROOT/cells/lysramp.spice
.include $ROOT/cells/route_loads.spice
.include $ROOT/bench/ctrl.inc
xadc vdda 0 vddd vin vin1 vcal vcm vstart vref ibias trk0 trk1 trkc top irst rmp dn up
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp lysramp
xroutes xadc.ramp xadc.sum xadc.topp vcm xadc.trk0_h xadc.trk0b_h xadc.trk1_h xadc.trk1b_h xadc.trkc_h xadc.trkcb_h
+ xadc.top_h xadc.topb_h xadc.irst_h xadc.irstb_h
+ xadc.rmp_h xadc.rmpb_h xadc.dn_h xadc.dnb_h xadc.up_h xadc.upb_h xadc.trim0_h xadc.trim0b_h xadc.trim1_h
+ xadc.trim1b_h xadc.trim2_h xadc.trim2b_h xadc.trim3_h xadc.trim3b_h xadc.trim4_h xadc.trim4b_h xadc.trim5_h
+ xadc.trim5b_h xadc.iref xadc.pcas xadc.cmp_h xadc.ib_comp xadc.ib_int xadc.ib_vtoi 0 lysramp_routes
* cmp into the controller's input: its two synchronisers' first stages and their wire
cin_ctrl cmp 0 10f
xctrl clk rst_n cmp sel cal_req trk0 trk1 trkc top irst rmp dn up valid over under
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ channel0 channel1 cal_done ctrl
