* comparator offset at 1.70 V, from the pulse at cmp after level_down as the controller counts it

* cmp is loaded as the controller's input: the D pins of its two synchronisers' first stages
* (1.55 fF each for sg13g2_dfrbp_1 in the kit's typical Liberty) and their wire, 10 fF, as the
* controller's constraints load each of its ports.

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_source 0 1.5
ibias vdda ibias 10u

* top-plate history of a 1.70 V conversion
vtop top_source 0 pwl(0 1.5 430n 1.5 433n 2.2875 490n 2.2875 3370n 0.7125 6250n 2.2875)
rtop top_source inp 1k
xpar inp 0 cap_cmim w=7u l=7u
rcm vcm_source inn 1k

xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u
xload_vtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp inp inn out ib_comp vdda 0 comparator
xdown out cmp vdda vddd 0 level_down
cin cmp 0 10f

* estimated routes into the comparator's inputs and from its output, with top low and topb high
.include $ROOT/cells/route_loads.spice
xroute_inputs inp inn 0 vdda 0 route_inputs
xroute_output out 0 route_output

.save v(vddd) v(cmp)

.control
* A 1 ns step limit reads the same offset at cmp as 0.25 ns within 0.005 mV
tran 0.2n 4900n 0 1n

* find the pulse edges at the controller's input threshold, half of vddd, after the fall starts
let cmp_threshold = v(vddd)[0] / 2
meas tran edge_start when v(cmp)=$&cmp_threshold rise=1 td=500n
meas tran edge_end when v(cmp)=$&cmp_threshold fall=1 td=500n

* compare the width with the ideal 2880 ns at 0.546875 mV/ns
let width = (edge_end - edge_start) * 1e9
let offset = (width - 2880) * 0.546875 / 2

echo "pulse_width_ns = $&width"
echo "offset_mv = $&offset"
.endc

.end
