* ramp_source: steered ramp currents

.subckt ramp_source iref pcas sum dn dnb up upb vcm vdda vssa

* PMOS cascode bias, 2.5 uA drawn by vtoi
xmp_pcas pcas pcas vdda vdda sg13_hv_pmos w=1u l=7u ng=1

* The up and down slope difference is the mismatch of src against copy and of sink against
* diode. At gm/ID 3.4 and 312 um2 its sigma reached 0.41% at ff, -40 C. The pairs now run at
* gm/ID 2.7 (3.3 at ff, -40 C) on 468 um2 (PMOS) and 462 um2 (NMOS). The three stacked 12u
* PMOS take 1.42 V of gate drive at ss, -40 C, 3.0 V; the cascode then leaves 0.63 V across
* the stack there (0.72 V at tt), about its overdrive, and 0.87 V across itself above the
* 1.5 V summing node.
* Reference leg. vtoi's follower draws its 10 uA straight from this cascoded diode, so no
* mirror stage lies between the V-to-I converter and the sources. At four times the source's
* W/L it runs at the same gm/ID of 2.7 and mirrors 4:1 down, which divides its own noise current
* by four. Its three 12u fingers (207 um2) sit at the centres of the three levels. The gate line
* slews at 10 uA, and both currents settle within 0.02% 5.9 us after a 100 ns supply edge at
* slow_hot. Its mismatch moves both currents alike, a gain error that the trim takes. W sets the
* source at 2.51 uA at tt, code 27.
xmp_ref ref_a iref vdda vdda sg13_hv_pmos w=17.22u l=12u ng=3
* cascode four times the source's, so that ref_a sits where src_c does
xmp_ref_cas iref pcas ref_a vdda sg13_hv_pmos w=24u l=1u ng=4

* source, 2.5 uA
xmp_src_a src_a iref vdda vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_src_b src_b iref src_a vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_src_c src_c iref src_b vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_src_cas src pcas src_c vdda sg13_hv_pmos w=6u l=1u ng=1

* copy for the sink
xmp_copy_a copy_a iref vdda vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_copy_b copy_b iref copy_a vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_copy_c copy_c iref copy_b vdda sg13_hv_pmos w=13u l=12u ng=2
xmp_copy_cas ndiode pcas copy_c vdda sg13_hv_pmos w=6u l=1u ng=1

* NMOS cascode bias: 7u/11u on the mirror gate is 1.8 times the source's W/L, so 4.4 uA runs
* into the weak 1u/20u diode and sets ncas at 1.94 V (ss, -40 C) to 1.97 V (tt). The sink stack
* keeps 0.85 to 0.99 V across it and leaves 0.5 to 0.65 V across its 2u/1u cascode below sum.
xmp_ncas ncas iref vdda vdda sg13_hv_pmos w=7u l=11u ng=1
xmn_ncas ncas ncas vssa vssa sg13_hv_nmos w=1u l=20u ng=1

* NMOS diode leg at gm/ID 3.0 (3.6 at ff, -40 C), W 7u L 66u: 462 um2 in six stacked 11u devices
xmn_diode_a diode_a ndiode vssa vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_b diode_b ndiode diode_a vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_c diode_c ndiode diode_b vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_d diode_d ndiode diode_c vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_e diode_e ndiode diode_d vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_f diode_f ndiode diode_e vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_diode_cas ndiode ncas diode_f vssa sg13_hv_nmos w=2u l=1u ng=1

* sink, 2.5 uA
xmn_sink_a sink_a ndiode vssa vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_b sink_b ndiode sink_a vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_c sink_c ndiode sink_b vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_d sink_d ndiode sink_c vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_e sink_e ndiode sink_d vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_f sink_f ndiode sink_e vssa sg13_hv_nmos w=7u l=11u ng=1
xmn_sink_cas sink ncas sink_f vssa sg13_hv_nmos w=2u l=1u ng=1

* steering, source into sum while dn is high
xmp_dn src dnb sum vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmp_dn_idle src dn vcm vdda sg13_hv_pmos w=1u l=0.4u ng=1

* steering, sink from sum while up is high
xmn_up sink up sum vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmn_up_idle sink upb vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1

.ends ramp_source
