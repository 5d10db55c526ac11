* vtoi trim steps

* supplies and reference
vdda vdda 0 {vdd}
vref_src vref_in 0 1.2
rref vref_in vref 1k

* ib from a kit copy of the bias block's vtoi output: the 10 uA input diode, its copy into
* the PMOS reference diode, and the 30u/4u output mirror
ibias vdda ibias dc 10u
xmn_in ibias ibias 0 0 sg13_hv_nmos w=8u l=4u ng=2
xmn_ref pref ibias 0 0 sg13_hv_nmos w=8u l=4u ng=2
xmp_ref pref pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6
xmp_vtoi ib pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6

* iref and pcas load: a kit copy of ramp_source's cascoded PMOS reference leg and its pcas diode
xmp_load ref_a iref_load vdda vdda sg13_hv_pmos w=17.22u l=12u ng=3
xmp_load_cas iref_load pcas ref_a vdda sg13_hv_pmos w=24u l=1u ng=4
xmp_pcas pcas pcas vdda vdda sg13_hv_pmos w=1u l=7u ng=1
viref iref_load iref 0

* Trim code from one swept source. Each bit and its complement is a static vdda level through
* 1 kOhm, as level_up drives them; the 0.25 keeps floor() clear of rounding at whole codes.
vcode code 0 0
.func bit(k) {floor((v(code) + 0.25) / 2 ** k) - 2 * floor((v(code) + 0.25) / 2 ** (k + 1))}
bt0 t0_in 0 v = {vdd} * bit(0)
bt1 t1_in 0 v = {vdd} * bit(1)
bt2 t2_in 0 v = {vdd} * bit(2)
bt3 t3_in 0 v = {vdd} * bit(3)
bt4 t4_in 0 v = {vdd} * bit(4)
bt5 t5_in 0 v = {vdd} * bit(5)
bt0b t0b_in 0 v = {vdd} * (1 - bit(0))
bt1b t1b_in 0 v = {vdd} * (1 - bit(1))
bt2b t2b_in 0 v = {vdd} * (1 - bit(2))
bt3b t3b_in 0 v = {vdd} * (1 - bit(3))
bt4b t4b_in 0 v = {vdd} * (1 - bit(4))
bt5b t5b_in 0 v = {vdd} * (1 - bit(5))
rt0 t0_in t0 1k
rt1 t1_in t1 1k
rt2 t2_in t2 1k
rt3 t3_in t3 1k
rt4 t4_in t4 1k
rt5 t5_in t5 1k
rt0b t0b_in t0b 1k
rt1b t1b_in t1b 1k
rt2b t2b_in t2b 1k
rt3b t3b_in t3b 1k
rt4b t4b_in t4b 1k
rt5b t5b_in t5b 1k

xdut vref t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b ib iref pcas vdda 0 vtoi

.save i(viref) v(iref) v(xdut.fb)

.control
dc vcode 0 63 1

* iref at each code, and the fall to the next code in % of iref at the lower code
let current = i(viref)
let lower = current[0,62]
let upper = current[1,63]
let step = 100 * (lower - upper) / lower
let step_min = vecmin(step)
let step_max = vecmax(step)
let iref_code0_ua = current[0] * 1e6
let iref_code63_ua = current[63] * 1e6
let headroom_v = vecmin(v(iref) - v(xdut.fb))

* count the steps that are not falls
let nonpositive = 0
let index = 0
while index < 63
  if step[index] le 0
    let nonpositive = nonpositive + 1
  end
  let index = index + 1
end

echo "iref_code0_ua = $&iref_code0_ua"
echo "iref_code63_ua = $&iref_code63_ua"
echo "follower_headroom_v = $&headroom_v"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "nonpositive_steps = $&nonpositive"
.endc

.end
