* comparator crossing delays at 1.70 V, timed at cmp after level_down as the controller sees them

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_source 0 1.5
ibias vdda ib 10u

* top-plate history of a 1.70 V conversion, with the sampler's plate parasitic
vtop top_source 0 pwl(0 1.5 430n 1.5 433n 2.2875 490n 2.2875 3370n 0.7125 6250n 2.2875)
rtop top_source inp 1k
xpar inp 0 cap_cmim w=7u l=7u
rcm vcm_source inn 1k

xcomp inp inn out ib vdda 0 comparator

* level_down takes out to the controller's 1.2 V domain. cmp is loaded as the controller's
* input: the D pins of its two synchronisers' first stages (1.55 fF each for sg13g2_dfrbp_1 in
* the kit's typical Liberty) and their wire, 10 fF, as the controller's constraints load each
* of its ports.
xdown out cmp vdda vddd 0 level_down
cin cmp 0 10f

* estimated routes into the comparator's inputs and from its output, with top low and topb high
.include $ROOT/cells/route_loads.spice
xroute_inputs inp inn 0 vdda 0 route_inputs
xroute_output out 0 route_output

.save v(vddd) v(cmp)

.control
tran 0.2n 4900n 0 0.5n

* find the edges at the controller's input threshold, half of vddd, after the fall starts
let cmp_threshold = v(vddd)[0] / 2
meas tran edge_fall when v(cmp)=$&cmp_threshold rise=1 td=500n
meas tran edge_rise when v(cmp)=$&cmp_threshold fall=1 td=3400n

* subtract the ideal crossings of 1.5 V at 0.546875 mV/ns
let delay_fall = edge_fall * 1e9 - 1930.0
let delay_rise = edge_rise * 1e9 - 4810.0
let delay_difference = delay_fall - delay_rise
let delay = delay_fall
if delay_rise gt delay_fall
  let delay = delay_rise
end

echo "delay_fall_ns = $&delay_fall"
echo "delay_rise_ns = $&delay_rise"
echo "delay_difference_ns = $&delay_difference"
echo "delay_ns = $&delay"
.endc

.end
