lysramp power-up of the ramp current

.param trim_code = 26
.param supply_rise = 10u

* supplies ramp from zero
vdda_src vdda 0 pwl(0 0 {supply_rise} {vdd})
vddd_src vddd 0 pwl(0 0 {supply_rise} {vddd})

* Bench levels through their source impedance, rising with the supplies as references
* made from them do. Held at their final values from the start, vcm sat 1.5 V above a supply
* still near zero, and the 1 us edge stopped at fast_cold with too small a time step at vcm.
vcm_src vcm_drive 0 pwl(0 0 {supply_rise} 1.5)
rcm vcm_drive vcm 50
vstart_src vstart_drive 0 pwl(0 0 {supply_rise} 2.4875)
rstart vstart_drive vstart 50
vref_src vref_drive 0 pwl(0 0 {supply_rise} 1.2)
rref vref_drive vref 50
ibias_src vdda ibias pwl(0 0 {supply_rise} 10u)

* Hold the integrator in reset with the source steered into it, so that the sink
* runs into vcm through a probe. The sink passes the most mirrors and settles last.
virst irst_drive 0 pwl(0 0 {supply_rise} {vddd})
rirst irst_drive irst_in 1k
vhigh high_drive 0 pwl(0 0 {supply_rise} {vddd})
rhigh high_drive high_in 1k
vlow low_drive 0 0
rlow low_drive low_in 1k
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_bit5 = {floor(trim_code/32) - 2*floor(trim_code/64)}
vtrim0 trim0_drive 0 pwl(0 0 {supply_rise} {trim_bit0*vddd})
vtrim1 trim1_drive 0 pwl(0 0 {supply_rise} {trim_bit1*vddd})
vtrim2 trim2_drive 0 pwl(0 0 {supply_rise} {trim_bit2*vddd})
vtrim3 trim3_drive 0 pwl(0 0 {supply_rise} {trim_bit3*vddd})
vtrim4 trim4_drive 0 pwl(0 0 {supply_rise} {trim_bit4*vddd})
vtrim5 trim5_drive 0 pwl(0 0 {supply_rise} {trim_bit5*vddd})
rtrim0 trim0_drive trim0_in 1k
rtrim1 trim1_drive trim1_in 1k
rtrim2 trim2_drive trim2_in 1k
rtrim3 trim3_drive trim3_in 1k
rtrim4 trim4_drive trim4_in 1k
rtrim5 trim5_drive trim5_in 1k
xup_irst irst_in irst irstb vdda vddd 0 level_up
xup_dn high_in dn dnb vdda vddd 0 level_up
xup_up low_in up upb vdda vddd 0 level_up
xup_trim0 trim0_in trim0 trim0b vdda vddd 0 level_up
xup_trim1 trim1_in trim1 trim1b vdda vddd 0 level_up
xup_trim2 trim2_in trim2 trim2b vdda vddd 0 level_up
xup_trim3 trim3_in trim3 trim3b vdda vddd 0 level_up
xup_trim4 trim4_in trim4 trim4b vdda vddd 0 level_up
xup_trim5 trim5_in trim5 trim5b vdda vddd 0 level_up

* ramp generator, with the vtoi output and the sink currents probed
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xvtoi vref trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b
+ ib_vtoi iref pcas vdda 0 vtoi
vprobe iref_source iref 0
vsink vcm vcm_idle 0
xsource iref_source pcas sum dn dnb up upb vcm_idle vdda 0 ramp_source
xcore sum ramp vcm vstart irst irstb ib_int vdda 0 ramp_core

* comparator bias leg as the bias block's real load
xcomparator vcm vcm comparator_out ib_comp vdda 0 comparator

.control
save i(vprobe) i(vsink) v(vdda)

* Time the settling from vdda reaching 90% of its final value to the last time either
* current is 1% off, for a 10 us and a 1 us supply edge, and keep the worst. A current
* that settles before vdda reaches 90% counts as zero.
set worst = 0
foreach rise 10u 1u
  alterparam supply_rise = $rise
  reset
  tran 10n 40u
  let last = length(time) - 1
  let outside = (abs(i(vprobe) / i(vprobe)[last] - 1) gt 0.01) + (abs(i(vsink) / i(vsink)[last] - 1) gt 0.01)
  let ready_level = 0.9 * v(vdda)[last]
  meas tran ready when v(vdda)=$&ready_level rise=1
  let settle = (vecmax((outside gt 0) * time) - ready) * 1e6
  let settle = settle * (settle gt 0) + 0
  echo "settle_{$rise}_us = $&settle"
  let worst = max($worst, settle)
  set worst = "$&worst"
end
let iref_ua = i(vprobe)[last] * 1e6
let sink_ua = i(vsink)[last] * 1e6
echo "iref_ua = $&iref_ua"
echo "sink_ua = $&sink_ua"
echo "settle_us = $worst"
.endc
.end
