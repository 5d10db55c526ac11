* ramp generator frame

.param trim_code = 26

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Drive vcm and vstart through 50 Ohm, as the converter's frame does. The start switch's
* channel charge divides between the output plate and vstart by their impedances, so the
* start level on a 1 kOhm vstart source sat 1.9 mV lower than in the conversion at tt.
vcm_src vcm_in 0 1.5
rcm vcm_in vcm 50
vstart_src vstart_in 0 2.4875
rstart vstart_in vstart 50
vref_src vref_in 0 1.2
rref vref_in vref 1k
vin_src vin_in 0 1.7
rin vin_in vin 1k
* vin1 and vcal, their gates held off in the sampler
vin1_src vin1_in 0 1.7
rin1 vin1_in vin1 1k
vcal_src vcal_in 0 1.7
rcal vcal_in vcal 50
ibias vdda ibias dc 10u

* trim bits at vddd levels
vtrim0 trim0_in 0 {vddd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vtrim1 trim1_in 0 {vddd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2_in 0 {vddd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3_in 0 {vddd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4_in 0 {vddd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim5 trim5_in 0 {vddd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
rtrim0 trim0_in trim0 1k
rtrim1 trim1_in trim1 1k
rtrim2 trim2_in trim2 1k
rtrim3 trim3_in trim3 1k
rtrim4 trim4_in trim4 1k
rtrim5 trim5_in trim5 1k

* frame phases at vddd levels, 100 ps edges
virst irst_in 0 pwl(0 {vddd} 300n {vddd} 300.1n 0)
vdn dn_in 0 pwl(0 0 490n 0 490.1n {vddd} 3370n {vddd} 3370.1n 0)
vup up_in 0 pwl(0 0 3370n 0 3370.1n {vddd} 6250n {vddd} 6250.1n 0)
rirst irst_in irst 1k
rdn dn_in dn 1k
rup up_in up 1k

* sampler phases at vdda levels: track to 410 ns, top plate reset to 400 ns, ramp gate from 430 ns
vtrk trk_in 0 pwl(0 {vdd} 410n {vdd} 410.1n 0)
vtrkb trkb_in 0 pwl(0 0 410n 0 410.1n {vdd})
vtop top_in 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
vtopb topb_in 0 pwl(0 0 400n 0 400.1n {vdd})
vrmp rmp_in 0 pwl(0 0 430n 0 430.1n {vdd})
vrmpb rmpb_in 0 pwl(0 {vdd} 430n {vdd} 430.1n 0)
rtrk trk_in trk 1k
rtrkb trkb_in trkb 1k
rtop top_in top 1k
rtopb topb_in topb 1k
rrmp rmp_in rmp 1k
rrmpb rmpb_in rmpb 1k

* level shifters
xup_irst irst irst_h irstb_h vdda vddd 0 level_up
xup_dn dn dn_h dnb_h vdda vddd 0 level_up
xup_up up up_h upb_h vdda vddd 0 level_up
xup_trim0 trim0 trim0_h trim0b_h vdda vddd 0 level_up
xup_trim1 trim1 trim1_h trim1b_h vdda vddd 0 level_up
xup_trim2 trim2 trim2_h trim2b_h vdda vddd 0 level_up
xup_trim3 trim3 trim3_h trim3b_h vdda vddd 0 level_up
xup_trim4 trim4 trim4_h trim4b_h vdda vddd 0 level_up
xup_trim5 trim5 trim5_h trim5b_h vdda vddd 0 level_up

* ramp generator
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xvtoi vref trim0_h trim0b_h trim1_h trim1b_h trim2_h trim2b_h trim3_h trim3b_h trim4_h trim4b_h
+ trim5_h trim5b_h ib_vtoi iref pcas vdda 0 vtoi
viref iref_load iref 0
xsource iref_load pcas sum dn_h dnb_h up_h upb_h vcm vdda 0 ramp_source
xcore sum ramp vcm vstart irst_h irstb_h ib_int vdda 0 ramp_core

* load: sampler and comparator, comparator output into 20 fF
xsampler vin vin1 vcal ramp topp trk trkb 0 vdda 0 vdda rmp rmpb top topb vcm vdda 0 sampler
xcomp topp vcm cmp ib_comp vdda 0 comparator
xcmp_load cmp 0 cap_cmim w=3.6u l=3.6u

* estimated routes between the blocks
.include $ROOT/cells/route_loads.spice
xroute_ramp ramp rmp 0 route_ramp
xroute_sum sum dn_h dnb_h 0 route_sum
xroute_inputs topp vcm top topb 0 route_inputs

.save v(ramp) v(dn_h) v(vdda) i(viref)

* Start the operating point from the reset levels. Without them one mismatch sample of the offset
* bench (tt, seed 26) failed every operating-point method, and the samples that converge give the
* same crossings with them.
.nodeset v(ramp)=2.4875 v(sum)=2.4875

* The ramp is linear between the switching events, so steps of up to 20 ns lose nothing in its
* crossings: against 5 ns steps they moved by at most 0.05 ns, and the slopes by 0.001 mV/us.
.tran 20n 6400n

.control
run

* levels and crossings
meas tran start_v find v(ramp) at=485n
meas tran vertex_v min v(ramp) from=490n to=6250n
meas tran rise_top_v max v(ramp) from=3370n to=6250n
meas tran t_fall_170 when v(ramp)=1.70 fall=1 td=490n
meas tran t_rise_170 when v(ramp)=1.70 rise=1 td=3370n
let dn_level = v(dn_h) / v(vdda)
meas tran dn_width trig dn_level val=0.5 rise=1 targ dn_level val=0.5 fall=1
meas tran iref_avg avg i(viref) from=100n to=300n

* crossing figures, printed before the fit leaves the transient plot
let t_fall_170_ns = t_fall_170 * 1e9
let t_rise_170_ns = t_rise_170 * 1e9
let fall_time_ns = dn_width * 1e9
let iref_ua = iref_avg * 1e6
echo "start_v = $&start_v"
echo "vertex_v = $&vertex_v"
echo "rise_top_v = $&rise_top_v"
echo "t_fall_170_ns = $&t_fall_170_ns"
echo "t_rise_170_ns = $&t_rise_170_ns"
echo "fall_time_ns = $&fall_time_ns"
echo "iref_ua = $&iref_ua"

* Time each crossing of the fall from the dn edge and of the rise from the up edge, every
* 50 mV, so that the model carries the ramp's shape. Each measure has its own name, because a
* failed one would otherwise keep the value of the level before. Levels the ramp doesn't
* cross are left out, since the trim codes far from the corner's own (code 63 at tt leaves
* the vertex at 1.25 V) run this deck too.
foreach level_mv 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500 1550 1600 1650 1700 1750 1800 1850 1900 1950 2000 2050 2100 2150 2200 2250 2300 2350 2400 2450
  let level = $level_mv / 1000
  if (level gt vertex_v + 0.005) and (level lt start_v - 0.005)
    meas tran fall_at_$level_mv when v(ramp)=$&level fall=1 td=490n
    let fall_ns = fall_at_$level_mv * 1e9 - 490
    echo "fall_{$level_mv}mv_ns = $&fall_ns"
  end
  if (level gt vertex_v + 0.005) and (level lt rise_top_v - 0.005)
    meas tran rise_at_$level_mv when v(ramp)=$&level rise=1 td=3370n
    let rise_ns = rise_at_$level_mv * 1e9 - 3370
    echo "rise_{$level_mv}mv_ns = $&rise_ns"
  end
end

* Fit each slope by least squares over 2 us of its edge, on a uniform grid. The windows stay
* clear of the rails for every trim code, so the end codes can be fitted on the fall too.
linearize v(ramp)
let fall_window = (time ge 700e-9) * (time le 2700e-9)
let rise_window = (time ge 3580e-9) * (time le 5580e-9)
let fall_count = mean(fall_window)
let fall_time_mean = mean(fall_window * time) / fall_count
let fall_level_mean = mean(fall_window * v(ramp)) / fall_count
let fall_covariance = mean(fall_window * (time - fall_time_mean) * (v(ramp) - fall_level_mean))
let fall_variance = mean(fall_window * (time - fall_time_mean) * (time - fall_time_mean))
let rise_count = mean(rise_window)
let rise_time_mean = mean(rise_window * time) / rise_count
let rise_level_mean = mean(rise_window * v(ramp)) / rise_count
let rise_covariance = mean(rise_window * (time - rise_time_mean) * (v(ramp) - rise_level_mean))
let rise_variance = mean(rise_window * (time - rise_time_mean) * (time - rise_time_mean))

let fall_slope_mv_us = -1e-3 * fall_covariance / fall_variance
let rise_slope_mv_us = 1e-3 * rise_covariance / rise_variance
echo "fall_slope_mv_us = $&fall_slope_mv_us"
echo "rise_slope_mv_us = $&rise_slope_mv_us"
.endc

.end
