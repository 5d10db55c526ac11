* vtoi loop gain

* supplies and bench levels
vdda vdda 0 {vdd}
vref_src vref_in 0 dc 1.2 ac 1
rref vref_in vref 1k
ibias vdda ibias dc 10u

* trim code 26, vdda-level bits through 1 kOhm
vhigh high 0 {vdd}
vlow low 0 0
rt0 low t0 1k
rt0b high t0b 1k
rt1 high t1 1k
rt1b low t1b 1k
rt2 low t2 1k
rt2b high t2b 1k
rt3 high t3 1k
rt3b low t3b 1k
rt4 high t4 1k
rt4b low t4b 1k
rt5 low t5 1k
rt5b high t5b 1k

* bias, converter and its ramp_source load, both sources steered into vcm
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xdut vref t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b ib_vtoi iref pcas vdda 0 vtoi
viref iref_load iref 0
xsource iref_load pcas sum low high low high vcm vdda 0 ramp_source
vcm_src vcm_in 0 1.5
rcm vcm_in vcm 1k
vsum_src sum_in 0 1.5
rsum sum_in sum 1k

* Loop gain by series injection at the non-inverting input. The loop closes inside
* the cell, so the source in series with vref is the break, and T = v(fb) / (v(vref) - v(fb)).
.save v(vref) v(xdut.fb) i(viref)

.control
* converter current at the operating point
op
let iref_ua = i(viref) * 1e6
echo "iref_ua = $&iref_ua"

* loop gain
ac dec 20 10 1g
let loop = v(xdut.fb) / (v(vref) - v(xdut.fb))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_phase when loop_db=0
meas ac gain_low find loop_db at=10
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&gain_low"
.endc

.end
