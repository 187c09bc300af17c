.subckt ea_load inp vdd vss

* bias chain: sets the tail current and the 0.6 v reference tap
xmb pb pb vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr1 pb r1 vss rppd w=1u l=46.45u
xr2 r1 r2 vss rppd w=1u l=46.45u
xr3 r2 r3 vss rppd w=1u l=46.45u
xr4 r3 r4 vss rppd w=1u l=46.45u
xr5 r4 r5 vss rppd w=1u l=46.45u
xr6 r5 r6 vss rppd w=1u l=46.45u
xr7 r6 r7 vss rppd w=1u l=46.45u
xr8 r7 r8 vss rppd w=1u l=46.45u
xr9 r8 r9 vss rppd w=1u l=46.45u
xr10 r9 r10 vss rppd w=1u l=46.45u
xr11 r10 r11 vss rppd w=1u l=46.45u
xr12 r11 r12 vss rppd w=1u l=46.45u
xr13 r12 r13 vss rppd w=1u l=46.45u
xr14 r13 ref vss rppd w=1u l=46.45u
xr15 ref r15 vss rppd w=1u l=46.45u
xr16 r15 r16 vss rppd w=1u l=46.45u
xr17 r16 r17 vss rppd w=1u l=46.45u
xr18 r17 r18 vss rppd w=1u l=46.45u
xr19 r18 vss vss rppd w=1u l=46.45u

* tail and pair
xmt tail pb vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1 d1 inp tail vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 d2 ref tail vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load
xm3 d2 d2 vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4 d1 d2 vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wiring
xc1 tail vss cparasitic c=5f
xc2 d1 vss cparasitic c=5f
xc3 ref vss cparasitic c=5f
.ends ea_load
