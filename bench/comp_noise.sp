* comparator input noise at the trip point

* supplies and bench levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm inn 0 1.5
vinp inp 0 dc 1.5 ac 1
ibias vdda ibias 10u

xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u
xload_vtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp inp inn out ib_comp vdda 0 comparator

* A second comparator, driven with the top-plate history of a 1.70 V conversion, gives the
* crossing delay that sets the noise bandwidth
vtop top_source 0 pwl(0 1.5 430n 1.5 433n 2.2875 490n 2.2875 3370n 0.7125 6250n 2.2875)
rtop top_source top 1k
xpar top 0 cap_cmim w=7u l=7u
rcm_timed inn vcm_timed 1k
ibias_timed vdda ibias_timed 10u
xbias_timed ibias_timed ib_timed ib_timed_int ib_timed_vtoi vdda 0 bias
xload_timed_int ib_timed_int ib_timed_int 0 0 sg13_hv_nmos w=4u l=2u
xload_timed_vtoi ib_timed_vtoi ib_timed_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp_timed top vcm_timed out_timed ib_timed vdda 0 comparator
xdown_timed out_timed cmp_timed vdda vddd 0 level_down
cin_timed cmp_timed 0 10f

* estimated routes into the comparator's inputs and from its output, with top low and topb high
.include $ROOT/cells/route_loads.spice
xroute_inputs top vcm_timed 0 vdda 0 route_inputs
xroute_output out_timed 0 route_output

.control
save v(vddd) v(cmp_timed) v(xcomp.mid) v(xcomp.gain) v(vdda)

* time both crossings of 1.70 V at cmp, against the ideal crossings of 1.5 V at 0.546875 mV/ns
tran 0.2n 4900n 0 1n
let cmp_threshold = v(vddd)[0] / 2
meas tran edge_fall when v(cmp_timed)=$&cmp_threshold rise=1 td=500n
meas tran edge_rise when v(cmp_timed)=$&cmp_threshold fall=1 td=3400n
let delay_ns = ((edge_fall * 1e9 - 1930.0) + (edge_rise * 1e9 - 4810.0)) / 2
set delay_value = $&delay_ns

* The gain node is linear for only a few ns of a crossing, which then integrates for about
* the crossing delay. Integrate the input-referred noise up to 1 / (2 x that delay), not to
* the node's small-signal pole, and from the first bin of the SNDR record (39.0625 Hz).
let noise_bandwidth = 1 / (2 * delay_ns * 1e-9)
let noise_bandwidth_mhz = noise_bandwidth / 1e6
set noise_bandwidth_value = $&noise_bandwidth_mhz
set noise_stop = $&noise_bandwidth

* save every vector again, since the noise analysis writes none under a save list
save all

* find the input that puts the gain node at the first inverter's trip point
dc vinp 1.497 1.503 10u
let out_mid = v(vdda)[0] / 2
meas dc trip when v(xcomp.mid)=$&out_mid
alter vinp dc = $&trip
let input_offset = (trip - 1.5) * 1000
set offset_value = $&input_offset

* measure the gain to the gain node and its small-signal pole, for the record
ac dec 20 1k 10g
let gain_db = db(v(xcomp.gain))
meas ac gain_low find gain_db at=1k
let corner_db = gain_low - 3
meas ac pole when gain_db=$&corner_db fall=1
let pole_mhz = pole / 1e6
set pole_value = $&pole_mhz

* integrate the input-referred noise density over the noise bandwidth
noise v(xcomp.gain) vinp dec 20 39.0625 $noise_stop
setplot noise2
let noise = inoise_total * 1000

echo "crossing_delay_ns = $delay_value"
echo "noise_bandwidth_mhz = $noise_bandwidth_value"
echo "pole_mhz = $pole_value"
echo "trip_offset_mv = $offset_value"
echo "noise_mv = $&noise"
.endc

.end
