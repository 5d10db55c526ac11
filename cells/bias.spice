* bias: reference current mirrors

.subckt bias ibias ib_comp ib_int ib_vtoi vdda vssa

* input diode, gm/ID 6, L 4u: 1.2 uA/um
xmn_in ibias ibias vssa vssa sg13_hv_nmos w=8u l=4u ng=2

* copy into the PMOS reference leg
xmn_ref pref ibias vssa vssa sg13_hv_nmos w=8u l=4u ng=2

* PMOS reference diode, gm/ID 6, L 4u: 0.34 uA/um
xmp_ref pref pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6

* outputs, long L for output resistance near 25 MOhm
xmp_comp ib_comp pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6
xmp_int ib_int pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6
xmp_vtoi ib_vtoi pref vdda vdda sg13_hv_pmos w=30u l=4u ng=6

.ends bias
