* ramp noise while integrating

.param trim_code = 26

* supplies and levels, as in the ramp deck
vdda vdda 0 {vdd}
vcm_src vcm_in 0 dc 1.5 ac 1
rcm vcm_in vcm 50
vstart_src vstart_in 0 2.4875
rstart vstart_in vstart 50
vref_src vref_in 0 1.2
rref vref_in vref 1k
vrest rest 0 1.4
vhigh high 0 {vdd}
vlow low 0 0

* trim bits held at vdda levels
vtrim0 trim0 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim5 trim5 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim0b trim0b 0 {vdd * (1 - floor(trim_code / 1) + 2 * floor(trim_code / 2))}
vtrim1b trim1b 0 {vdd * (1 - floor(trim_code / 2) + 2 * floor(trim_code / 4))}
vtrim2b trim2b 0 {vdd * (1 - floor(trim_code / 4) + 2 * floor(trim_code / 8))}
vtrim3b trim3b 0 {vdd * (1 - floor(trim_code / 8) + 2 * floor(trim_code / 16))}
vtrim4b trim4b 0 {vdd * (1 - floor(trim_code / 16) + 2 * floor(trim_code / 32))}
vtrim5b trim5b 0 {vdd * (1 - floor(trim_code / 32) + 2 * floor(trim_code / 64))}

* One ramp generator's bias, V-to-I converter and sources, with its steering held
.subckt source_leg vref vcm sum dn dnb up upb vdda trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b ib_comp ib_int
ibias vdda ibias dc 10u
xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xvtoi vref trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b ib_vtoi iref pcas vdda 0 vtoi
xsource iref pcas sum dn dnb up upb vcm vdda 0 ramp_source
.ends source_leg

* Source and sink noise currents into sum, held at vcm as the integrator holds it. Each
* current is read through a 0 V source and turned into 1 V per A for the noise analysis.
xfall vref vcm sum_fall high low low high vdda trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b fall_comp fall_int source_leg
vsense_fall vcm_in sum_fall 0
hfall fall_current 0 vsense_fall 1
rfall_comp fall_comp 0 100k
rfall_int fall_int 0 100k
xrise vref vcm sum_rise low high high low vdda trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b rise_comp rise_int source_leg
vsense_rise vcm_in sum_rise 0
hrise rise_current 0 vsense_rise 1
rrise_comp rise_comp 0 100k
rrise_int rise_int 0 100k

* Integrator with the sources idle, integrating into the sampler and the comparator. The
* floating top plate rests 0.1 V below vcm through 1 GOhm, as in the integrator's loop bench.
xidle vref vcm sum low high low high vdda trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b ib_comp ib_int source_leg
xcore sum ramp vcm vstart low high ib_int vdda 0 ramp_core
xsampler vin vin1 vcal ramp topp low high low high low high high low low high vcm vdda 0 sampler
vin_src vin 0 1.7
* vin1 and vcal on their own sources, their gates off in both copies
vin1_src vin1_level 0 1.7
rin1 vin1_level vin1 1k
vcal_src vcal_level 0 1.7
rcal vcal_level vcal 50
rbleed topp rest 1e9
xcomp topp vcm cmp ib_comp vdda 0 comparator
xroute_ramp ramp high 0 route_ramp
xroute_sum sum low high 0 route_sum
xroute_inputs topp vcm low high 0 route_inputs

* Integrator in reset, in unity feedback with its output plate on vstart and the sources idle.
* Cf holds the noise of sum against the plate when the reset opens.
xidle_reset vref vcm sum_reset low high low high vdda trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b reset_comp reset_int source_leg
xcore_reset sum_reset ramp_reset vcm vstart high low reset_int vdda 0 ramp_core
xsampler_reset vcm vin1 vcal ramp_reset topp_reset low high low high low high low high low high vcm vdda 0 sampler
rbleed_reset topp_reset rest 1e9
xcomp_reset topp_reset vcm cmp_reset reset_comp vdda 0 comparator
xroute_ramp_reset ramp_reset low 0 route_ramp
xroute_sum_reset sum_reset low high 0 route_sum
xroute_inputs_reset topp_reset vcm low high 0 route_inputs
.include $ROOT/cells/route_loads.spice

* Close the integrator's loop at DC only, through 1 TH, and set the ramp near 1.7 V. The
* resistor is noiseless, since it is no part of the converter.
lfb ramp fb 1e12
rfb fb shift 1meg noisy=0
vfb shift sum dc 0.2

.control
op
echo "ramp_dc_v = $&v(ramp)"
let source_ua = -1e6 * i(vsense_fall)
let sink_ua = 1e6 * i(vsense_rise)
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"

* Write each density for the bench to weight and integrate
noise v(fall_current) vcm_src dec 20 10 1g
setplot noise1
wrdata noise_source.txt onoise_spectrum
noise v(rise_current) vcm_src dec 20 10 1g
setplot noise3
wrdata noise_sink.txt onoise_spectrum
noise v(xsampler.bottom) vcm_src dec 20 10 1g
setplot noise5
wrdata noise_integrator.txt onoise_spectrum
noise v(sum_reset, xcore_reset.plate) vcm_src dec 20 10 1g
setplot noise7
wrdata noise_reset.txt onoise_spectrum
let points = length(onoise_spectrum)
echo "noise_points = $&points"
.endc

.end
