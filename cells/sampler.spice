* sampler: bottom-plate sample and hold

.subckt sampler vin ramp topp trk trkb rmp rmpb top topb vcm vdda vssa

* input gate, about 1 kOhm at mid-rail and ss -40 C
xmt_n vin trk bottom vssa sg13_hv_nmos w=16u l=0.45u ng=4
xmt_p vin trkb bottom vdda sg13_hv_pmos w=32u l=0.4u ng=8

* ramp gate, smaller than the input gate because the integrator output drives it
xmr_n ramp rmp bottom vssa sg13_hv_nmos w=10u l=0.45u ng=4
xmr_p ramp rmpb bottom vdda sg13_hv_pmos w=20u l=0.4u ng=8

* sampling capacitor, 1.5 fF/um2: 2.0 pF (top plate first)
xcs topp bottom cap_cmim w=36.5u l=36.5u

* The reset switch is in series with the input gate while tracking, so it is
* sized for about 2 kOhm. Half-size dummies take its channel charge.
xms_reset topp top vcm vssa sg13_hv_nmos w=4u l=0.45u ng=1
xms_dummy_top topp topb topp vssa sg13_hv_nmos w=2u l=0.45u ng=1
xms_dummy_vcm vcm topb vcm vssa sg13_hv_nmos w=2u l=0.45u ng=1

.ends sampler
