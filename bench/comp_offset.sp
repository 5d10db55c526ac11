* comparator offset at 1.70 V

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

.save v(vdda) v(out)

.control
* A 1 ns step limit reads the same offset as 0.25 ns within 0.004 mV
tran 0.2n 4900n 0 1n

let out_mid = v(vdda)[0] / 2

* find the pulse edges after the fall starts
meas tran edge_start when v(out)=$&out_mid rise=1 td=500n
meas tran edge_end when v(out)=$&out_mid fall=1 td=500n

* compare the width with the ideal 2880 ns at 0.546875 mV/ns
let width = (edge_end - edge_start) * 1e9
let offset = (width - 2880) * 0.546875 / 2

echo "pulse_width_ns = $&width"
echo "offset_mv = $&offset"
.endc

.end
