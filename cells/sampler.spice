* sampler: bottom-plate sample and hold

.subckt sampler vin0 vin1 vcal ramp topp trk0 trk0b trk1 trk1b trkc trkcb rmp rmpb top topb vcm vdda vssa

* input gates, about 1 kOhm at mid-rail and ss -40 C
* An off gate keeps at least 0.5 V of reverse drive at vdda 3.0 V: its NMOS gate sits at
* vssa under a bottom plate no lower than 0.91 V, its PMOS gate at vdda over one no higher
* than 2.49 V, and every input lies inside that span.
* vin1 copies vin0, so that the two channels share one pedestal and one settling.
xmt0_n vin0 trk0 bottom vssa sg13_hv_nmos w=16u l=0.45u ng=4
xmt0_p vin0 trk0b bottom vdda sg13_hv_pmos w=32u l=0.4u ng=8
xmt1_n vin1 trk1 bottom vssa sg13_hv_nmos w=16u l=0.45u ng=4
xmt1_p vin1 trk1b bottom vdda sg13_hv_pmos w=32u l=0.4u ng=8

* calibration gate
* It copies the input gates although vcal comes from 50 Ohm, because the stored correction
* holds only if vcal sees the junctions and the channel charge that vin0 and vin1 see.
xmtc_n vcal trkc bottom vssa sg13_hv_nmos w=16u l=0.45u ng=4
xmtc_p vcal trkcb bottom vdda sg13_hv_pmos w=32u l=0.4u ng=8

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
