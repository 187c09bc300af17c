.subckt ramp x d vb8 rst vso_int vdd vss

* plate switch: in reset the array is held discharged with its plates shorted, and the charge
* current flows through the 22 units of m4 and m5 as diodes, so y sits at the multiplier's own
* operating point when the ramp is released. x then leaves at the ramp's slope at once, with no foot: a
* grounded array made x and y run up together at ich over 1.9 pF first, x led y by 65 mV at the
* knee and m7 started there with a 3 to 7 mV jump of vso_int (doc/failures.md).
* w/l = 1/8: about 34 kOhm with its source at 0.5 V (operating point, tt), so the 10 pF array
* empties within a few us, and with 2 V across it, at an en fall from the top, it passes
* only 25 uA into m4 and m5
xsxy x rst y vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* under 2 kOhm: it sinks iref through m7 until x has fallen
xsv vso_int rst vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* capacitor array, 16 units of 0.63 pF (top plate on x, bottom plate parasitic lands on y)
xc1 x y cap_cmim w=20.4u l=20.4u
xc2 x y cap_cmim w=20.4u l=20.4u
xc3 x y cap_cmim w=20.4u l=20.4u
xc4 x y cap_cmim w=20.4u l=20.4u
xc5 x y cap_cmim w=20.4u l=20.4u
xc6 x y cap_cmim w=20.4u l=20.4u
xc7 x y cap_cmim w=20.4u l=20.4u
xc8 x y cap_cmim w=20.4u l=20.4u
xc9 x y cap_cmim w=20.4u l=20.4u
xc10 x y cap_cmim w=20.4u l=20.4u
xc11 x y cap_cmim w=20.4u l=20.4u
xc12 x y cap_cmim w=20.4u l=20.4u
xc13 x y cap_cmim w=20.4u l=20.4u
xc14 x y cap_cmim w=20.4u l=20.4u
xc15 x y cap_cmim w=20.4u l=20.4u
xc16 x y cap_cmim w=20.4u l=20.4u

* multiplier diode: ich/11, about 19 nA at range 0, weak inversion
* two units of w/l = 8/10: at range 1 and -40 C a single unit runs near 4 nA, where its vt sets the
* ratio's spread, and one unit left the ramp time at 3.0 to 3.4% sigma over mean (doc/failures.md)
xm5a y y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm5b y y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* multiplier mirror: 20 units, ten times m5, so the array acts as 11 x 10 pF and range 0 sits at
* 0.83 ms at tt; l=10u keeps dibl off the ratio
xm4a x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4b x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4c x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4d x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4e x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4f x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4g x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4h x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4i x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4j x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4k x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4l x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4m x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4n x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4o x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4p x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4q x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4r x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4s x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4t x y vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* follower: w/l = 2/4, 0.3 of m5's. x rests at m5's diode voltage, so at release m7 takes 0.3 of
* the diode current and vso_int starts near r1 times that, under 2 mV at range 0. It carries all of
* iref with x at 2.63 V at the slow corner, vdd - 0.37 V, where ich is still flat (op of m5 and m7 alone)
xm7 d x vso_int vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dump: takes the iref that m7 does not, holding d near 1.9 V; well tied to d against body effect
xm8 vss vb8 d d sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* r1, 20 units of 12 kOhm
xr1a vso_int r1n1 vss rppd w=1u l=46.45u
xr1b r1n1 r1n2 vss rppd w=1u l=46.45u
xr1c r1n2 r1n3 vss rppd w=1u l=46.45u
xr1d r1n3 r1n4 vss rppd w=1u l=46.45u
xr1e r1n4 r1n5 vss rppd w=1u l=46.45u
xr1f r1n5 r1n6 vss rppd w=1u l=46.45u
xr1g r1n6 r1n7 vss rppd w=1u l=46.45u
xr1h r1n7 r1n8 vss rppd w=1u l=46.45u
xr1i r1n8 r1n9 vss rppd w=1u l=46.45u
xr1j r1n9 r1n10 vss rppd w=1u l=46.45u
xr1k r1n10 r1n11 vss rppd w=1u l=46.45u
xr1l r1n11 r1n12 vss rppd w=1u l=46.45u
xr1m r1n12 r1n13 vss rppd w=1u l=46.45u
xr1n r1n13 r1n14 vss rppd w=1u l=46.45u
xr1o r1n14 r1n15 vss rppd w=1u l=46.45u
xr1p r1n15 r1n16 vss rppd w=1u l=46.45u
xr1q r1n16 r1n17 vss rppd w=1u l=46.45u
xr1r r1n17 r1n18 vss rppd w=1u l=46.45u
xr1s r1n18 r1n19 vss rppd w=1u l=46.45u
xr1t r1n19 vss vss rppd w=1u l=46.45u

.ends ramp
