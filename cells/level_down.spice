* level_down: 3.3 V to 1.2 V level shifter

.subckt level_down in out vdda vddd vssa

* first inverter at vddd takes the full vdda swing on its gates
xm1_n mid in vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xm1_p mid in vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1

* output inverter, minimum size for one controller input
xm2_n out mid vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xm2_p out mid vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1

.ends level_down
