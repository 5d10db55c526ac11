* integrator loop gain

* supplies
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* shared bench levels, each copy through its own 1 kOhm
vcm_src vcm_in 0 dc 1.5 ac 1
vstart_src vstart_in 0 2.4875

* Top plates rest 0.1 V below vcm through 1 GOhm, so the comparators settle to a decided
* state. 1 TOhm lost to the reset switch leakage at 125 C and left them at their trip point.
vrest rest 0 1.4

* estimated routes between the blocks, in every copy
.include $ROOT/cells/route_loads.spice

* Loop gain by series injection at the non-inverting input: the loop closes inside the
* cell, so the AC source in series with vcm is the break and T = v(sum) / (v(vcm) - v(sum)).

* reset: unity feedback into Cf, sampler ramp gate open
rcm_a vcm_in vcm_a 1k
rst_a vstart_in vstart_a 1k
rirst_a high irst_a 1k
rirstb_a low irstb_a 1k
ibias_a vdda ibias_a dc 10u
xbias_a ibias_a ib_comp_a ib_int_a ib_vtoi_a vdda 0 bias
xcore_a sum_a ramp_a vcm_a vstart_a irst_a irstb_a ib_int_a vdda 0 ramp_core
iref_a iref_a 0 dc 10u
ipcas_a pcas_a 0 dc 2.5u
xsource_a iref_a pcas_a sum_a low high low high vcm_a vdda 0 ramp_source
xsampler_a vcm_a vin1_a vcal_a ramp_a top_a low high low high low high low high low high vcm_a vdda 0 sampler
* vin1 and vcal on their own sources, their gates off
vvin1_a vin1_level_a 0 1.7
rvin1_a vin1_level_a vin1_a 1k
vvcal_a vcal_level_a 0 1.7
rvcal_a vcal_level_a vcal_a 50
rbleed_a top_a rest 1e9
xcomp_a top_a vcm_a out_a ib_comp_a vdda 0 comparator
xroute_ramp_a ramp_a low 0 route_ramp
xroute_sum_a sum_a low high 0 route_sum
xroute_inputs_a top_a vcm_a low high 0 route_inputs

* integrating at 0.9, 1.5 and 2.5 V out, ramp into Cs and the comparator input. The output
* level is set by a DC source in series with 1 TH and 1 MOhm from the output to sum, so the
* loop closes only through Cf above 1 Hz.
.subckt integrating vcm_in vstart_in rest high low vdda sum ramp
rcm vcm_in vcm 1k
rst vstart_in vstart 1k
rirst low irst 1k
rirstb high irstb 1k
ibias vdda ibias dc 10u
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xcore sum ramp vcm vstart irst irstb ib_int vdda 0 ramp_core
iref iref 0 dc 10u
ipcas pcas 0 dc 2.5u
xsource iref pcas sum low high low high vcm vdda 0 ramp_source
xsampler vcm vin1 vcal ramp top low high low high low high high low low high vcm vdda 0 sampler
* vin1 and vcal on their own sources, their gates off
vvin1 vin1_level 0 1.7
rvin1 vin1_level vin1 1k
vvcal vcal_level 0 1.7
rvcal vcal_level vcal 50
rbleed top rest 1e9
xcomp top vcm out ib_comp vdda 0 comparator
xroute_ramp ramp high 0 route_ramp
xroute_sum sum low high 0 route_sum
xroute_inputs top vcm low high 0 route_inputs
.ends integrating
xint_low vcm_in vstart_in rest high low vdda sum_low ramp_low integrating
xint_mid vcm_in vstart_in rest high low vdda sum_mid ramp_mid integrating
xint_high vcm_in vstart_in rest high low vdda sum_high ramp_high integrating
* DC paths and output levels
lfb_low ramp_low fb_low 1e12
lfb_mid ramp_mid fb_mid 1e12
lfb_high ramp_high fb_high 1e12
rfb_low fb_low shift_low 1meg
rfb_mid fb_mid shift_mid 1meg
rfb_high fb_high shift_high 1meg
vfb_low shift_low sum_low dc -0.6
vfb_mid shift_mid sum_mid dc 0
vfb_high shift_high sum_high dc 1.0

* Start the operating point at the intended levels. Without them every method failed at
* slow_cold, and ngspice's transient fallback left both integrating copies near 1.52 V.
.nodeset v(ramp_a)=1.5 v(ramp_low)=0.9 v(ramp_mid)=1.5 v(ramp_high)=2.5
.nodeset v(fb_low)=0.9 v(fb_mid)=1.5 v(fb_high)=2.5
.nodeset v(sum_a)=1.5 v(sum_low)=1.5 v(sum_mid)=1.5 v(sum_high)=1.5


.save v(sum_a) v(vcm_a) v(sum_low) v(xint_low.vcm) v(sum_mid) v(xint_mid.vcm)
+ v(sum_high) v(xint_high.vcm) v(ramp_a) v(ramp_low) v(ramp_mid) v(ramp_high)
.control
* output levels of the integrating copies
op
echo "out_low_v = $&v(ramp_low)"
echo "out_mid_v = $&v(ramp_mid)"
echo "out_high_v = $&v(ramp_high)"

* Judge the levels, so that a margin taken at a wrong operating point fails
let level_error = 1e3 * max(abs(v(ramp_low) - 0.9), abs(v(ramp_high) - 2.5))
echo "level_error_mv = $&level_error"

* loop gains
ac dec 20 10 1g

let t_reset = v(sum_a) / (v(vcm_a) - v(sum_a))
let t_low = v(sum_low) / (v(xint_low.vcm) - v(sum_low))
let t_mid = v(sum_mid) / (v(xint_mid.vcm) - v(sum_mid))
let t_high = v(sum_high) / (v(xint_high.vcm) - v(sum_high))
let db_reset = db(t_reset)
let db_low = db(t_low)
let db_mid = db(t_mid)
let db_high = db(t_high)
let ph_reset = 180 / pi * cph(t_reset)
let ph_low = 180 / pi * cph(t_low)
let ph_mid = 180 / pi * cph(t_mid)
let ph_high = 180 / pi * cph(t_high)

* crossings and phase there
meas ac ugf_reset when db_reset=0
meas ac ugf_low when db_low=0
meas ac ugf_mid when db_mid=0
meas ac ugf_high when db_high=0
meas ac phase_reset find ph_reset when db_reset=0
meas ac phase_low find ph_low when db_low=0
meas ac phase_mid find ph_mid when db_mid=0
meas ac phase_high find ph_high when db_high=0
meas ac gain_low find db_low at=10
meas ac gain_mid find db_mid at=10
meas ac gain_high find db_high at=10

* worst of the four
let pm_reset_deg = 180 + phase_reset
let pm_integrating_deg = 180 + min(phase_low, min(phase_mid, phase_high))
let pm_deg = min(pm_reset_deg, pm_integrating_deg)
let ugf_mhz = ugf_reset / 1e6
let ugf_integrating_mhz = ugf_mid / 1e6
let dc_gain_db = min(gain_low, min(gain_mid, gain_high))
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_integrating_deg = $&pm_integrating_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_integrating_mhz = $&ugf_integrating_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
