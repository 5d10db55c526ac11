* vtoi: trimmed voltage-to-current converter

.subckt vtoi vref trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b
+ ib iref pcas vdda vssa

* bias diode, gm/ID 8, L 2u: 1.2 uA/um
xmn_bias ib ib vssa vssa sg13_hv_nmos w=8u l=2u ng=2

* PMOS bias diode, 10 uA, gm/ID 8, L 1u: 0.77 uA/um
xmn_pbias pbias ib vssa vssa sg13_hv_nmos w=8u l=2u ng=2
xmp_pbias pbias pbias vdda vdda sg13_hv_pmos w=14u l=1u ng=2

* tail, 10 uA
xmp_tail tail pbias vdda vdda sg13_hv_pmos w=14u l=1u ng=2

* PMOS input pair, gm/ID 12, L 1u: 0.27 uA/um
xmp_inn mirror fb tail vdda sg13_hv_pmos w=20u l=1u ng=4
xmp_inp first vref tail vdda sg13_hv_pmos w=20u l=1u ng=4
* The pair's end dummies: one finger at each end of its diffusion, held off, so that no
* active finger reaches a diffusion edge
xmp_pair_dummy tail vdda vdda vdda sg13_hv_pmos w=10u l=1u ng=2

* NMOS load, gm/ID 10, L 2u: 0.68 uA/um
xmn_mirror mirror mirror vssa vssa sg13_hv_nmos w=8u l=2u ng=2
xmn_load first mirror vssa vssa sg13_hv_nmos w=8u l=2u ng=2

* output stage, 10 uA
xmn_drive gate first vssa vssa sg13_hv_nmos w=16u l=2u ng=4
xmp_source gate pbias vdda vdda sg13_hv_pmos w=14u l=1u ng=2

* Miller capacitor 1 pF with a 15 kOhm nulling resistor, drawn as two 28.86u bars in series
xcc first miller cap_cmim w=25.7u l=25.7u
xrz_1 miller zero vssa rppd w=1u l=28.86u
xrz_2 zero gate vssa rppd w=1u l=28.86u

* Follower, gm/ID 12, L 1u: 0.93 uA/um. Its drain draws the 10 uA straight from ramp_source's
* cascoded PMOS reference diode, so vtoi adds no mirror stage to the ramp's noise. At ss, -40 C
* and 3.0 V that diode leaves the drain 0.35 V above fb, twice the follower's saturation voltage.
xmn_follow iref gate fb vssa sg13_hv_nmos w=12u l=1u ng=2

* rhigh share for TC, 9.23 kOhm
xr_tc fb top vssa rhigh w=1u l=6.14u

* Fixed rppd, 86.65 kOhm. It sits 1.1% above the nominal line to centre the trim
* codes at tt against the ramp sources' systematic gain. Each quarter is drawn as three
* 27.84u bars in series, which with their contacts keep the 84.05u bar's 21.66 kOhm.
xr_fix0_1 top fix0_1 vssa rppd w=1u l=27.84u
xr_fix0_2 fix0_1 fix0_2 vssa rppd w=1u l=27.84u
xr_fix0_3 fix0_2 fix1 vssa rppd w=1u l=27.84u
xr_fix1_1 fix1 fix1_1 vssa rppd w=1u l=27.84u
xr_fix1_2 fix1_1 fix1_2 vssa rppd w=1u l=27.84u
xr_fix1_3 fix1_2 fix2 vssa rppd w=1u l=27.84u
xr_fix2_1 fix2 fix2_1 vssa rppd w=1u l=27.84u
xr_fix2_2 fix2_1 fix2_2 vssa rppd w=1u l=27.84u
xr_fix2_3 fix2_2 fix3 vssa rppd w=1u l=27.84u
xr_fix3_1 fix3 fix3_1 vssa rppd w=1u l=27.84u
xr_fix3_2 fix3_1 fix3_2 vssa rppd w=1u l=27.84u
xr_fix3_3 fix3_2 seg5 vssa rppd w=1u l=27.84u

* Trim segments are 936 Ohm x 2^k plus one switch resistance (about 37 Ohm), so a shorted
* segment leaves the same step as an open one. The two largest are drawn as bars of the
* resistor row's height in series, each shortened so that the segment keeps its resistance.
xr_trim5_1 seg5 trim5_1 vssa rppd w=1u l=28.92u
xr_trim5_2 trim5_1 trim5_2 vssa rppd w=1u l=28.92u
xr_trim5_3 trim5_2 trim5_3 vssa rppd w=1u l=28.92u
xr_trim5_4 trim5_3 seg4 vssa rppd w=1u l=28.92u
xr_trim4_1 seg4 trim4_1 vssa rppd w=1u l=28.94u
xr_trim4_2 trim4_1 seg3 vssa rppd w=1u l=28.94u
xr_trim3 seg3 seg2 vssa rppd w=1u l=29.01u
xr_trim2 seg2 seg1 vssa rppd w=1u l=14.44u
xr_trim1 seg1 seg0 vssa rppd w=1u l=7.15u
xr_trim0 seg0 vssa vssa rppd w=1u l=3.51u

* Trim switches short a segment while its bit is low. 40u gives about 37 Ohm on,
* 4% of the smallest segment, and that share is folded into each segment.
xmn_trim5 seg5 trim5b seg4 vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmn_trim4 seg4 trim4b seg3 vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmn_trim3 seg3 trim3b seg2 vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmn_trim2 seg2 trim2b seg1 vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmn_trim1 seg1 trim1b seg0 vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmn_trim0 seg0 trim0b vssa vssa sg13_hv_nmos w=40u l=0.45u ng=8

* cascode bias current for ramp_source's pcas diode, 2.5 uA
xmn_cbias pcas ib vssa vssa sg13_hv_nmos w=2u l=2u ng=1

.ends vtoi
