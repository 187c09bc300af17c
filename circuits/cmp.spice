.subckt cmp inp iref ib out vdd vss

* threshold resistor, 19 of the 20 units of r1, so vth = 0.95 x vso with iref2 at 5 uA
xr19 iref t18 vss rppd w=1u l=46.45u
xr18 t18 t17 vss rppd w=1u l=46.45u
xr17 t17 t16 vss rppd w=1u l=46.45u
xr16 t16 t15 vss rppd w=1u l=46.45u
xr15 t15 t14 vss rppd w=1u l=46.45u
xr14 t14 t13 vss rppd w=1u l=46.45u
xr13 t13 t12 vss rppd w=1u l=46.45u
xr12 t12 t11 vss rppd w=1u l=46.45u
xr11 t11 t10 vss rppd w=1u l=46.45u
xr10 t10 t9 vss rppd w=1u l=46.45u
xr9 t9 t8 vss rppd w=1u l=46.45u
xr8 t8 t7 vss rppd w=1u l=46.45u
xr7 t7 t6 vss rppd w=1u l=46.45u
xr6 t6 t5 vss rppd w=1u l=46.45u
xr5 t5 t4 vss rppd w=1u l=46.45u
xr4 t4 t3 vss rppd w=1u l=46.45u
xr3 t3 t2 vss rppd w=1u l=46.45u
xr2 t2 t1 vss rppd w=1u l=46.45u
xr1 t1 vss vss rppd w=1u l=46.45u

* hysteresis
* with the output high, three units in parallel with the bottom one drop the threshold by about
* 43 mV, so the rising trip stays at vth and the band lies below it; the 0.8 kOhm of the short
* 2 um switch is part of that figure
xrh1 t1 hs vss rppd w=1u l=46.45u
xrh2 t1 hs vss rppd w=1u l=46.45u
xrh3 t1 hs vss rppd w=1u l=46.45u
xmh hs out vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias reference and mirrors, 1 uA each
xmb ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt tail ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 n2 ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, pmos, w=20u l=4u for offset
xm1 n1 inp tail vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 d2 iref tail vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* load mirror, long for offset
xm3 d2 d2 vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 n1 d2 vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gain stage, 1 uA at the current density of the load mirror, so the first stage balances
* with no systematic offset
xm6 n2 n1 vss vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output inverters, the first one long so the gain stage sees little load
* the second is long too: a 0.2 ns 3.3 V edge on done_h, through the hysteresis switch and the
* lvl gates, stopped ngspice on timestep errors at the trip at several corners
* the first takes 0.65 ns into the second's gate (5 fF), the second 0.85 ns with 0.64 ns edges into
* done_h (20 fF) (delay table, ss)
xi1n n3 n2 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p n3 n2 vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n out n3 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p out n3 vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wiring
xc1 tail vss cparasitic c=5f
xc2 n1 vss cparasitic c=5f
xc3 n2 vss cparasitic c=3f
xc4 n3 vss cparasitic c=3f
xc5 hs vss cparasitic c=3f
.ends cmp
