lysramp power-up of the ramp current

.param trim_code = 26

* supplies ramp from zero in 10 us
vdda_src vdda 0 pwl(0 0 10u {vdd})
vddd_src vddd 0 pwl(0 0 10u {vddd})

* bench levels through their source impedance
vcm_src vcm_drive 0 1.5
rcm vcm_drive vcm 50
vstart_src vstart_drive 0 2.4875
rstart vstart_drive vstart 50
vref_src vref_drive 0 1.2
rref vref_drive vref 50
ibias_src vdda ibias 10u

* phases held in sampling, trim bits static, all through level shifters
virst irst_drive 0 pwl(0 0 10u {vddd})
rirst irst_drive irst_in 1k
vlow low_drive 0 0
rlow low_drive low_in 1k
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_bit5 = {floor(trim_code/32) - 2*floor(trim_code/64)}
vtrim0 trim0_drive 0 pwl(0 0 10u {trim_bit0*vddd})
vtrim1 trim1_drive 0 pwl(0 0 10u {trim_bit1*vddd})
vtrim2 trim2_drive 0 pwl(0 0 10u {trim_bit2*vddd})
vtrim3 trim3_drive 0 pwl(0 0 10u {trim_bit3*vddd})
vtrim4 trim4_drive 0 pwl(0 0 10u {trim_bit4*vddd})
vtrim5 trim5_drive 0 pwl(0 0 10u {trim_bit5*vddd})
rtrim0 trim0_drive trim0_in 1k
rtrim1 trim1_drive trim1_in 1k
rtrim2 trim2_drive trim2_in 1k
rtrim3 trim3_drive trim3_in 1k
rtrim4 trim4_drive trim4_in 1k
rtrim5 trim5_drive trim5_in 1k
xup_irst irst_in irst irstb vdda vddd 0 level_up
xup_dn low_in dn dnb vdda vddd 0 level_up
xup_up low_in up upb vdda vddd 0 level_up
xup_trim0 trim0_in trim0 trim0b vdda vddd 0 level_up
xup_trim1 trim1_in trim1 trim1b vdda vddd 0 level_up
xup_trim2 trim2_in trim2 trim2b vdda vddd 0 level_up
xup_trim3 trim3_in trim3 trim3b vdda vddd 0 level_up
xup_trim4 trim4_in trim4 trim4b vdda vddd 0 level_up
xup_trim5 trim5_in trim5 trim5b vdda vddd 0 level_up

* ramp generator, with the vtoi output current probed
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xvtoi vref trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b
+ ib_vtoi iref vdda 0 vtoi
vprobe iref iref_source 0
xsource iref_source sum dn dnb up upb vcm vdda 0 ramp_source
xcore sum ramp vcm vstart irst irstb ib_int vdda 0 ramp_core

* comparator bias leg as the bias block's real load
xcomparator vcm vcm comparator_out ib_comp vdda 0 comparator

.control
save i(vprobe)
tran 10n 40u

* settling from the start of the supply ramp to the last time the current is 1% off
let final = i(vprobe)[length(i(vprobe)) - 1]
let outside = abs(i(vprobe) / final - 1) gt 0.01
let settle_us = vecmax(outside * time) * 1e6
let iref_ua = final * 1e6
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
.endc
.end
