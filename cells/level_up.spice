* level_up: 1.2 V to 3.3 V level shifter

.subckt level_up in out outb vdda vddd vssa

* input inverter at vddd, sized to drive the 12u pull-down quickly
xmi_n inb in vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xmi_p inb in vddd vddd sg13_hv_pmos w=6u l=0.4u ng=2

* pull-downs, gm/ID 6 at 1.08 V, ss -40 C, L 0.45u: 19 uA/um
xmd_q q inb vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4
xmd_qb qb in vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4

* Keep the cross-coupled pull-ups long and narrow, so that the pull-downs win
* with only 1.08 V of gate drive against 3.6 V on the PMOS gates (414 uA
* against 78 uA at ss -40 C and 1.8 V drain).
xmu_q q qb vdda vdda sg13_hv_pmos w=0.7u l=1u ng=1
xmu_qb qb q vdda vdda sg13_hv_pmos w=0.7u l=1u ng=1

* true output buffer
xmo1_n out_mid q vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1
xmo1_p out_mid q vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1
xmo2_n out out_mid vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2
xmo2_p out out_mid vdda vdda sg13_hv_pmos w=10u l=0.4u ng=4

* complement output buffer
xmb1_n outb_mid qb vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1
xmb1_p outb_mid qb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1
xmb2_n outb outb_mid vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2
xmb2_p outb outb_mid vdda vdda sg13_hv_pmos w=10u l=0.4u ng=4

.ends level_up
