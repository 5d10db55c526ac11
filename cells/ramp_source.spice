* ramp_source: steered ramp currents

.subckt ramp_source iref sum dn dnb up upb vcm vdda vssa

* input diode and copies, 2.5 uA, gm/ID 8, L 8u
xmn_in iref iref vssa vssa sg13_hv_nmos w=8u l=8u ng=2
xmn_ref gate iref vssa vssa sg13_hv_nmos w=8u l=8u ng=2
xmn_pcas pcas iref vssa vssa sg13_hv_nmos w=8u l=8u ng=2

* PMOS cascode bias
xmp_pcas pcas pcas vdda vdda sg13_hv_pmos w=1u l=7u ng=1

* PMOS reference leg, gm/ID 3.4, W 13u L 24u: 312 um2
xmp_ref_a ref_a gate vdda vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_ref_b ref_b gate ref_a vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_ref_cas gate pcas ref_b vdda sg13_hv_pmos w=6u l=1u ng=1

* source, 2.5 uA
xmp_src_a src_a gate vdda vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_src_b src_b gate src_a vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_src_cas src pcas src_b vdda sg13_hv_pmos w=6u l=1u ng=1

* copy for the sink
xmp_copy_a copy_a gate vdda vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_copy_b copy_b gate copy_a vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_copy_cas ndiode pcas copy_b vdda sg13_hv_pmos w=6u l=1u ng=1

* NMOS cascode bias
xmp_ncas ncas gate vdda vdda sg13_hv_pmos w=7u l=11u ng=1
xmn_ncas ncas ncas vssa vssa sg13_hv_nmos w=1u l=20u ng=1

* NMOS diode leg, gm/ID 3.6, W 7u L 44u: 308 um2
xmn_diode_a diode_a ndiode vssa vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_b diode_b ndiode diode_a vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_c diode_c ndiode diode_b vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_d diode_d ndiode diode_c vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_cas ndiode ncas diode_d vssa sg13_hv_nmos w=2u l=1u ng=1

* sink, 2.5 uA
xmn_sink_a sink_a ndiode vssa vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_b sink_b ndiode sink_a vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_c sink_c ndiode sink_b vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_d sink_d ndiode sink_c vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_cas sink ncas sink_d vssa sg13_hv_nmos w=2u l=1u ng=1

* steering, source into sum while dn is high
xmp_dn src dnb sum vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmp_dn_idle src dn vcm vdda sg13_hv_pmos w=1u l=0.4u ng=1

* steering, sink from sum while up is high
xmn_up sink up sum vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmn_up_idle sink upb vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1

.ends ramp_source
