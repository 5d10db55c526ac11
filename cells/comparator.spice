* comparator: preamplifier, gain stage and inverters

.subckt comparator inp inn out ib vdda vssa

* bias diode, 10 uA from the bias block, gm/ID 5, L 2u: 2.5 uA/um
xmb_diode ib ib vssa vssa sg13_hv_nmos w=4u l=2u ng=1

* tail, 100 uA
xmb_tail tail ib vssa vssa sg13_hv_nmos w=4u l=2u ng=1
xmb_tail2 tail ib vssa vssa sg13_hv_nmos w=36u l=2u ng=9

* input pair, gm/ID 9, L 1.5u: 1 uA/um, 72 um2 for 1.2 mV of pair offset
xmi_p outn inp tail vssa sg13_hv_nmos w=48u l=1.5u ng=12
xmi_n outp inn tail vssa sg13_hv_nmos w=48u l=1.5u ng=12
* The pair's end dummies: one finger at each end of its diffusion, at its gate pitch, so that no
* input finger sits at a diffusion edge. Gate and outer strip at vssa hold them off; the inner
* strip is the end unit's tail strip.
xmi_dummy tail vssa vssa vssa sg13_hv_nmos w=8u l=1.5u ng=2

* diode loads clamp the preamplifier swing, gm/ID about 3, gain about 4 (24 um2 for matching)
xml_p outn outn vdda vdda sg13_hv_pmos w=12u l=2u ng=3
xml_n outp outp vdda vdda sg13_hv_pmos w=12u l=2u ng=3

* Keep 10 uA in each load when the pair is fully switched, so that every
* crossing starts from the same preamplifier state whatever the overdrive was.
xmc_p outn ib vssa vssa sg13_hv_nmos w=4u l=2u ng=1
xmc_n outp ib vssa vssa sg13_hv_nmos w=4u l=2u ng=1

* gain stage, 60 uA a side, sink mirrored from the other preamplifier side
* (gm/ID about 3, 24 um2 PMOS and 48 um2 NMOS for matching)
xmg_p gain outp vdda vdda sg13_hv_pmos w=12u l=2u ng=3
xmg_r mirror outn vdda vdda sg13_hv_pmos w=12u l=2u ng=3
xmg_d mirror mirror vssa vssa sg13_hv_nmos w=12u l=4u ng=3
xmg_n gain mirror vssa vssa sg13_hv_nmos w=12u l=4u ng=3

* Clamp the gain node one diode drop above the mirror diode. The clamp carries no
* current where the gain stage balances, so unlike a clamp to vssa it pulls no offset
* into the trip point at hot or fast corners.
xmk_high gain gain mirror vssa sg13_hv_nmos w=8u l=0.45u ng=2

* The first stage is a 1/12 copy of the mirror diode, loaded by 1/24 copies of xmg_p
* and xmg_r, so that it trips where the gain stage balances at every corner. The load
* is drawn 1.28 times wider, which sets the trip just above the balance point and
* centres the rise and fall delay difference at cmp, after level_down, over the corners
* (Magic draws widths in steps of 0.01u, and one step moves it by 0.15 to 0.2 ns).
xmv1_n mid gain vssa vssa sg13_hv_nmos w=1u l=4u ng=1
xmv1_pp mid outp vdda vdda sg13_hv_pmos w=0.64u l=2u ng=1
xmv1_pn mid outn vdda vdda sg13_hv_pmos w=0.64u l=2u ng=1

* output inverter
xmv2_n out mid vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xmv2_p out mid vdda vdda sg13_hv_pmos w=5u l=0.4u ng=2

.ends comparator
