* comparator crossing delays, timed at cmp after level_down as the controller sees them

* Each cmp is loaded as the controller's input: the D pins of its two synchronisers' first
* stages (1.55 fF each for sg13g2_dfrbp_1 in the kit's typical Liberty) and their wire, 10 fF,
* as the controller's constraints load each of its ports.

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_source 0 1.5
ibias_low vdda ibias_low 10u
ibias_middle vdda ibias_middle 10u
ibias_high vdda ibias_high 10u

* top-plate histories of 1.05 V, 1.70 V and 2.35 V conversions
vtop_low top_low 0 pwl(0 1.5 430n 1.5 433n 2.9375 490n 2.9375 3370n 1.3625 6250n 2.9375)
vtop_middle top_middle 0 pwl(0 1.5 430n 1.5 433n 2.2875 490n 2.2875 3370n 0.7125 6250n 2.2875)
vtop_high top_high 0 pwl(0 1.5 430n 1.5 433n 1.6375 490n 1.6375 3370n 0.0625 6250n 1.6375)

* 1.05 V history
rtop_low top_low inp_low 1k
xpar_low inp_low 0 cap_cmim w=7u l=7u
rcm_low vcm_source inn_low 1k
xbias_low ibias_low ib_low ib_low_int ib_low_vtoi vdda 0 bias
xload_low_int ib_low_int ib_low_int 0 0 sg13_hv_nmos w=4u l=2u
xload_low_vtoi ib_low_vtoi ib_low_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp_low inp_low inn_low out_low ib_low vdda 0 comparator
xdown_low out_low cmp_low vdda vddd 0 level_down
cin_low cmp_low 0 10f
xroute_inputs_low inp_low inn_low 0 vdda 0 route_inputs
xroute_output_low out_low 0 route_output

* 1.70 V history
rtop_middle top_middle inp_middle 1k
xpar_middle inp_middle 0 cap_cmim w=7u l=7u
rcm_middle vcm_source inn_middle 1k
xbias_middle ibias_middle ib_middle ib_middle_int ib_middle_vtoi vdda 0 bias
xload_middle_int ib_middle_int ib_middle_int 0 0 sg13_hv_nmos w=4u l=2u
xload_middle_vtoi ib_middle_vtoi ib_middle_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp_middle inp_middle inn_middle out_middle ib_middle vdda 0 comparator
xdown_middle out_middle cmp_middle vdda vddd 0 level_down
cin_middle cmp_middle 0 10f
xroute_inputs_middle inp_middle inn_middle 0 vdda 0 route_inputs
xroute_output_middle out_middle 0 route_output

* 2.35 V history
rtop_high top_high inp_high 1k
xpar_high inp_high 0 cap_cmim w=7u l=7u
rcm_high vcm_source inn_high 1k
xbias_high ibias_high ib_high ib_high_int ib_high_vtoi vdda 0 bias
xload_high_int ib_high_int ib_high_int 0 0 sg13_hv_nmos w=4u l=2u
xload_high_vtoi ib_high_vtoi ib_high_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp_high inp_high inn_high out_high ib_high vdda 0 comparator
xdown_high out_high cmp_high vdda vddd 0 level_down
cin_high cmp_high 0 10f
xroute_inputs_high inp_high inn_high 0 vdda 0 route_inputs
xroute_output_high out_high 0 route_output

* estimated routes into the comparator's inputs and from its output, with top low and topb high
.include $ROOT/cells/route_loads.spice

.save v(vddd) v(cmp_low) v(cmp_middle) v(cmp_high)

.control
tran 0.2n 6050n 0 0.5n

* Time cmp at the controller's input threshold, half of vddd. Each measure has its own
* name, so a failed one can't keep an earlier value.
let cmp_threshold = v(vddd)[0] / 2
meas tran cmp_fall_1v05 when v(cmp_low)=$&cmp_threshold rise=1 td=500n
meas tran cmp_rise_1v05 when v(cmp_low)=$&cmp_threshold fall=1 td=3400n
meas tran cmp_fall_1v70 when v(cmp_middle)=$&cmp_threshold rise=1 td=500n
meas tran cmp_rise_1v70 when v(cmp_middle)=$&cmp_threshold fall=1 td=3400n
meas tran cmp_fall_2v35 when v(cmp_high)=$&cmp_threshold rise=1 td=500n
meas tran cmp_rise_2v35 when v(cmp_high)=$&cmp_threshold fall=1 td=3400n

* subtract the ideal crossings of 1.5 V at 0.546875 mV/ns
let cmp_delay_fall_1v05 = cmp_fall_1v05 * 1e9 - 3118.5714
let cmp_delay_rise_1v05 = cmp_rise_1v05 * 1e9 - 3621.4286
let cmp_delay_fall_1v70 = cmp_fall_1v70 * 1e9 - 1930.0
let cmp_delay_rise_1v70 = cmp_rise_1v70 * 1e9 - 4810.0
let cmp_delay_fall_2v35 = cmp_fall_2v35 * 1e9 - 741.4286
let cmp_delay_rise_2v35 = cmp_rise_2v35 * 1e9 - 5998.5714

* take the worst change from 1.05 V to 2.35 V and the worst rise and fall mismatch, at cmp
let delay_change = abs(cmp_delay_fall_2v35 - cmp_delay_fall_1v05)
if abs(cmp_delay_rise_2v35 - cmp_delay_rise_1v05) > delay_change
  let delay_change = abs(cmp_delay_rise_2v35 - cmp_delay_rise_1v05)
end
let delay_mismatch = abs(cmp_delay_rise_1v05 - cmp_delay_fall_1v05)
if abs(cmp_delay_rise_2v35 - cmp_delay_fall_2v35) > delay_mismatch
  let delay_mismatch = abs(cmp_delay_rise_2v35 - cmp_delay_fall_2v35)
end

echo "cmp_delay_fall_1v05_ns = $&cmp_delay_fall_1v05"
echo "cmp_delay_rise_1v05_ns = $&cmp_delay_rise_1v05"
echo "cmp_delay_fall_1v70_ns = $&cmp_delay_fall_1v70"
echo "cmp_delay_rise_1v70_ns = $&cmp_delay_rise_1v70"
echo "cmp_delay_fall_2v35_ns = $&cmp_delay_fall_2v35"
echo "cmp_delay_rise_2v35_ns = $&cmp_delay_rise_2v35"
echo "delay_change_ns = $&delay_change"
echo "delay_mismatch_ns = $&delay_mismatch"
.endc

.end
