* bias output currents into their consumers' input diodes

* supplies
vdda vdda 0 {vdd}

* ibias from a real source: 10 uA with 20 MOhm across it, sensed at the pin. The copy error is
* taken against the current that actually flows in, not against the nominal 10 uA.
iref_src vdda ibias_src dc 10u
rref_src vdda ibias_src 20meg
vsense_in ibias_src ibias 0

* Each output drives a kit copy of its consumer's input diode, which holds it at that diode's
* voltage: the comparator's xmb_diode, ramp_core's xmn_bias and vtoi's xmn_bias
vsense_comp ib_comp comp_diode 0
vsense_int ib_int int_diode 0
vsense_vtoi ib_vtoi vtoi_diode 0
xload_comp comp_diode comp_diode 0 0 sg13_hv_nmos w=4u l=2u ng=1
xload_int int_diode int_diode 0 0 sg13_hv_nmos w=8u l=2u ng=2
xload_vtoi vtoi_diode vtoi_diode 0 0 sg13_hv_nmos w=8u l=2u ng=2

xdut ibias ib_comp ib_int ib_vtoi vdda 0 bias

.control
op

* read the input current and each output's error against it
let input = i(vsense_in)
let ibias_ua = input * 1e6
echo "ibias_ua = $&ibias_ua"
let worst = 0
foreach output comp int vtoi
  let current = i(vsense_$output)
  let error = 100 * (current - input) / input
  let level = v({$output}_diode)
  let current_ua = current * 1e6
  echo "outputs: ib_$output $&current_ua uA at $&level V"
  echo "{$output}_error_pct = $&error"
  if abs(error) gt abs(worst)
    let worst = error
  end
end
echo "worst_error_pct = $&worst"
.endc

.end
