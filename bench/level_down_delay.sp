* level_down delay into the controller's input

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* A vdda-level edge through 1 kOhm into a kit inverter of the comparator's output size
* (xmv2_n and xmv2_p), so that in has the comparator's own edge
vstep step 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
rstep step drive 1k
xdrive_n in drive 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xdrive_p in drive vdda vdda sg13_hv_pmos w=5u l=0.4u ng=2

* cmp is loaded as the controller's input: the D pins of its two synchronisers' first stages
* and their wire, 10 fF, as in the comparator's delay deck
xdut in cmp vdda vddd 0 level_down
cin cmp 0 10f

.save v(vdda) v(vddd) v(in) v(cmp)

.control
tran 2p 45n

* time each edge from in at half of vdda to cmp at half of vddd
let in_threshold = v(vdda)[0] / 2
let cmp_threshold = v(vddd)[0] / 2
meas tran in_fall when v(in)=$&in_threshold fall=1
meas tran cmp_fall when v(cmp)=$&cmp_threshold fall=1
meas tran in_rise when v(in)=$&in_threshold rise=1
meas tran cmp_rise when v(cmp)=$&cmp_threshold rise=1

let delay_fall = (cmp_fall - in_fall) * 1e9
let delay_rise = (cmp_rise - in_rise) * 1e9
let delay = delay_fall
if delay_rise gt delay_fall
  let delay = delay_rise
end

echo "delay_fall_ns = $&delay_fall"
echo "delay_rise_ns = $&delay_rise"
echo "delay_ns = $&delay"
.endc

.end
