* comparator crossing delays at 1.70 V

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

* level_down's input inverter as the load on out
xload_n down out 0 0 sg13_hv_nmos w=1u l=0.45u
xload_p down out vddd vddd sg13_hv_pmos w=2.5u l=0.4u

.save v(vdda) v(out)

.control
tran 0.2n 4900n 0 0.5n

let out_mid = v(vdda)[0] / 2

* find the output edges after the fall starts
meas tran edge_fall when v(out)=$&out_mid rise=1 td=500n
meas tran edge_rise when v(out)=$&out_mid fall=1 td=3400n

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
