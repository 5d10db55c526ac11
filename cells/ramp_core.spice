* ramp_core: Miller integrator with reset

.subckt ramp_core sum ramp vcm vstart irst irstb ib vdda vssa

* bias diode, gm/ID 8, L 2u: 1.2 uA/um
xmn_bias ib ib vssa vssa sg13_hv_nmos w=8u l=2u ng=2

* tail, 30 uA
xmn_tail tail ib vssa vssa sg13_hv_nmos w=24u l=2u ng=6

* input pair, gm/ID 12, L 1u: 0.93 uA/um
xmn_inp first vcm tail vssa sg13_hv_nmos w=16u l=1u ng=4
xmn_inn mirror sum tail vssa sg13_hv_nmos w=16u l=1u ng=4

* PMOS load, gm/ID 10, L 0.6u: 0.76 uA/um
xmp_mirror mirror mirror vdda vdda sg13_hv_pmos w=20u l=0.6u ng=4
xmp_load first mirror vdda vdda sg13_hv_pmos w=20u l=0.6u ng=4

* output stage, 90 uA at the load's current density
xmp_out ramp first vdda vdda sg13_hv_pmos w=120u l=0.6u ng=24
xmn_out ramp ib vssa vssa sg13_hv_nmos w=72u l=2u ng=18

* Miller capacitor 1.9 pF, nulling resistor above 1/gm of the output stage
xcc first miller cap_cmim w=35.5u l=35.5u
xrz miller ramp vssa rppd w=1u l=7.5u

* unity feedback while irst is high
xmn_reset ramp irst sum vssa sg13_hv_nmos w=20u l=0.45u ng=4
xmp_reset ramp irstb sum vdda sg13_hv_pmos w=40u l=0.4u ng=8
* Dummies on sum at 3/8 of the switch, gated by the opposite phase, take back most of the
* channel charge that the switch leaves on sum as it opens. Without them the NMOS share grew
* with vdda, and the start level on the extracted core sat 4.5 mV high at 3.6 V and 0.1 mV
* high at 3.0 V. Half-size dummies, as drawn with their wiring, gave -2.6 to -1.7 mV; at 3/8
* the start level sits 0.3 to 2.2 mV low at the four corners.
xmn_reset_dummy sum irstb sum vssa sg13_hv_nmos w=7.5u l=0.45u ng=2
xmp_reset_dummy sum irst sum vdda sg13_hv_pmos w=15u l=0.4u ng=3

* output plate to vstart while irst is high
xmn_start plate irst vstart vssa sg13_hv_nmos w=5u l=0.45u ng=1
xmp_start plate irstb vstart vdda sg13_hv_pmos w=20u l=0.4u ng=4

* Delay the output plate switch behind irst. The unity switch must open first, or the
* plate's step pulls charge off the summing node and the start level falls by about 50 mV.
xmn_delay1 close irst vssa vssa sg13_hv_nmos w=1u l=1u ng=1
xmp_delay1 close irst vdda vdda sg13_hv_pmos w=2u l=1u ng=1
xmn_delay2 closeb close vssa vssa sg13_hv_nmos w=1u l=1u ng=1
xmp_delay2 closeb close vdda vdda sg13_hv_pmos w=2u l=1u ng=1

* output plate to the output while integrating
xmn_close plate close ramp vssa sg13_hv_nmos w=10u l=0.45u ng=2
xmp_close plate closeb ramp vdda sg13_hv_pmos w=20u l=0.4u ng=4

* Cf 4.57 pF in 16 units of 285.6 fF, top plates on the summing node
xcf0 sum plate cap_cmim w=13.75u l=13.75u
xcf1 sum plate cap_cmim w=13.75u l=13.75u
xcf2 sum plate cap_cmim w=13.75u l=13.75u
xcf3 sum plate cap_cmim w=13.75u l=13.75u
xcf4 sum plate cap_cmim w=13.75u l=13.75u
xcf5 sum plate cap_cmim w=13.75u l=13.75u
xcf6 sum plate cap_cmim w=13.75u l=13.75u
xcf7 sum plate cap_cmim w=13.75u l=13.75u
xcf8 sum plate cap_cmim w=13.75u l=13.75u
xcf9 sum plate cap_cmim w=13.75u l=13.75u
xcf10 sum plate cap_cmim w=13.75u l=13.75u
xcf11 sum plate cap_cmim w=13.75u l=13.75u
xcf12 sum plate cap_cmim w=13.75u l=13.75u
xcf13 sum plate cap_cmim w=13.75u l=13.75u
xcf14 sum plate cap_cmim w=13.75u l=13.75u
xcf15 sum plate cap_cmim w=13.75u l=13.75u

.ends ramp_core
