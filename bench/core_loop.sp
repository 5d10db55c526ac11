* ramp_core loop gain with its own load

* supplies and levels
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vcm_src vcm_in 0 dc 1.5 ac 1
vstart_src vstart_in 0 2.4875
vrest rest 0 1.4
vpair pair 0 0.6

* Loop gain by series injection at the non-inverting input: the loop closes inside the
* cell, so the AC source in series with vcm is the break and T = v(sum) / (v(vcm) - v(sum)).

* One core fed from bench sources. ib takes 10 uA from a PMOS mirror with the bias block's
* diode and output sizes. The ramp drives the sampler's ramp gate into Cs (top plate first),
* whose top plate floats on the comparator's input gate and rests 0.1 V below vcm through 1 GOhm.
.subckt core_bench vcm_in vstart_in rest pair irst_level irstb_level rmp rmpb vdda sum ramp
rcm vcm_in vcm 1k
rst vstart_in vstart 1k
rirst irst_level irst 1k
rirstb irstb_level irstb 1k
ibias pref 0 dc 10u
xmp_ref pref pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6
xmp_int ib pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6
xcore sum ramp vcm vstart irst irstb ib vdda 0 ramp_core
xmr_n ramp rmp bottom 0 sg13_hv_nmos w=10u l=0.45u ng=4
xmr_p ramp rmpb bottom vdda sg13_hv_pmos w=20u l=0.4u ng=8
xcs top bottom cap_cmim w=36.5u l=36.5u
rbleed top rest 1e9
xmi pair top pair 0 sg13_hv_nmos w=48u l=1.5u ng=12
.ends core_bench

* reset: unity feedback into Cf, ramp gate open
xreset vcm_in vstart_in rest pair high low low high vdda sum_reset ramp_reset core_bench

* integrating at 0.9, 1.5 and 2.5 V out into Cs and the comparator input. The output level
* is set by a DC source in series with 1 TH and 1 MOhm from the output to sum, so the loop
* closes only through Cf above 1 Hz.
xlow vcm_in vstart_in rest pair low high high low vdda sum_low ramp_low core_bench
xmid vcm_in vstart_in rest pair low high high low vdda sum_mid ramp_mid core_bench
xhigh vcm_in vstart_in rest pair low high high low vdda sum_high ramp_high core_bench
lfb_low ramp_low fb_low 1e12
lfb_mid ramp_mid fb_mid 1e12
lfb_high ramp_high fb_high 1e12
rfb_low fb_low shift_low 1meg
rfb_mid fb_mid shift_mid 1meg
rfb_high fb_high shift_high 1meg
vfb_low shift_low sum_low dc -0.6
vfb_mid shift_mid sum_mid dc 0
vfb_high shift_high sum_high dc 1.0

.save v(sum_reset) v(xreset.vcm) v(sum_low) v(xlow.vcm) v(sum_mid) v(xmid.vcm)
+ v(sum_high) v(xhigh.vcm) v(ramp_reset) v(ramp_low) v(ramp_mid) v(ramp_high)
.control
* output levels
op
echo "out_reset_v = $&v(ramp_reset)"
echo "out_low_v = $&v(ramp_low)"
echo "out_mid_v = $&v(ramp_mid)"
echo "out_high_v = $&v(ramp_high)"

* loop gains
ac dec 20 10 1g

let t_reset = v(sum_reset) / (v(xreset.vcm) - v(sum_reset))
let t_low = v(sum_low) / (v(xlow.vcm) - v(sum_low))
let t_mid = v(sum_mid) / (v(xmid.vcm) - v(sum_mid))
let t_high = v(sum_high) / (v(xhigh.vcm) - v(sum_high))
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
meas ac ugf_mid when db_mid=0
meas ac phase_reset find ph_reset when db_reset=0
meas ac phase_low find ph_low when db_low=0
meas ac phase_mid find ph_mid when db_mid=0
meas ac phase_high find ph_high when db_high=0
meas ac gain_low find db_low at=10
meas ac gain_mid find db_mid at=10
meas ac gain_high find db_high at=10

* worst of the four
let pm_reset_deg = 180 + phase_reset
let pm_low_deg = 180 + phase_low
let pm_mid_deg = 180 + phase_mid
let pm_high_deg = 180 + phase_high
let pm_deg = min(pm_reset_deg, min(pm_low_deg, min(pm_mid_deg, pm_high_deg)))
let ugf_mhz = ugf_reset / 1e6
let ugf_integrating_mhz = ugf_mid / 1e6
let dc_gain_db = min(gain_low, min(gain_mid, gain_high))
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_integrating_mhz = $&ugf_integrating_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
