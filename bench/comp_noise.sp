* comparator input noise at the trip point

* supplies and bench levels
vdda vdda 0 {vdd}
vcm inn 0 1.5
vinp inp 0 dc 1.5 ac 1
ibias vdda ibias 10u

xbias ibias ib_comp ib_int ib_vtoi vdda 0 bias
xload_int ib_int ib_int 0 0 sg13_hv_nmos w=4u l=2u
xload_vtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=4u l=2u
xcomp inp inn out ib_comp vdda 0 comparator

.control
* find the input that puts the gain node at the first inverter's trip point
dc vinp 1.497 1.503 10u
let out_mid = v(vdda)[0] / 2
meas dc trip when v(xcomp.mid)=$&out_mid
alter vinp dc = $&trip
let input_offset = (trip - 1.5) * 1000
set offset_value = $&input_offset

* measure the gain to the gain node and its bandwidth
ac dec 20 1k 10g
let gain_db = db(v(xcomp.gain))
meas ac gain_low find gain_db at=1k
let corner_db = gain_low - 3
meas ac bandwidth when gain_db=$&corner_db fall=1

* carry the figures over to the noise plot
let gain_linear = 10 ^ (gain_low / 20)
let bandwidth_mhz = bandwidth / 1e6
set gain_value = $&gain_linear
set bandwidth_value = $&bandwidth_mhz

* integrate the output noise over 1 kHz to 10 GHz and refer it to the input
noise v(xcomp.gain) vinp dec 20 1k 10g
setplot noise2
let noise = onoise_total / $gain_value * 1000

echo "trip_offset_mv = $offset_value"
echo "bandwidth_mhz = $bandwidth_value"
echo "noise_mv = $&noise"
.endc

.end
