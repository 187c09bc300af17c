.subckt bias ibias rng_h rng_b ich ib_vti ib_buf ib_cmp ib_iok ib_rst ib_sup vb8 vdd vss

* ibias pin
* plain diode, so the pin sits at one vgs (0.69 V at tt) and the 100 MOhm source term stays small;
* l=8u and gm/id 11 (gm/id table) for matching of the copies
xmn0 ibias ibias vss vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* 1 uA sinks, 1:1 with the pin diode
* cascodes at gm/id 20 (w=5u l=1u) raise the output resistance of each copy
xmn1 tail1 ibias vss vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmc1 ib_vti vcn tail1 vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn2 tail2 ibias vss vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmc2 ib_buf vcn tail2 vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn3 tail3 ibias vss vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmc3 ib_cmp vcn tail3 vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 0.4 uA sink against the 0.5 uA iref copy of iref_ok, 2 of 5 fingers
xmn4 tail4 ibias vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmc4 ib_iok vcn tail4 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 0.2 uA into the supervisor, one of 5 fingers
xmn10 tail10 ibias vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc10 ib_sup vcn tail10 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 200 nA into the pmos reference, five copies of the pin diode in series
* a single 2u/8u finger put about 2% on ich; the stack has 25 times its area at the pin
* diode's current density
xmn5a tail5 ibias s5a vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmn5b s5a ibias s5b vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmn5c s5b ibias s5c vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmn5d s5c ibias s5d vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmn5e s5d ibias vss vss sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xmc5 vbp vcn tail5 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos cascode bias, 200 nA into a w/l = 1 diode (vsg 0.75 V)
xmn6 vcp ibias vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 vcp vcp vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos cascode bias
* two long diodes in series put vcn near 1.04 V, so the sinks keep 0.33 V across them
xmp7 vcn vcp vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn7a vcn vcn stack7 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn7b stack7 vcn vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos reference, four units of 50 nA, each as the charge units below
* w=8u l=16u: at l=4u (gm/id 21) the units put 1.9% on the range 1 ramp time at -40 C, from
* a mismatch run of the bias pmos alone
xmp0a pref vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp0b pref vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp0c pref vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp0d pref vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmq0 vbp vcp pref pref sg13_hv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* charge units, 50 nA each: unit 1 always feeds ich, units 2 to 4 only at range 0
* cascodes w=8u l=1u, a quarter of the reference cascode, so each unit sees the reference bias
xmp1 src1 vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmq1 ich vcp src1 src1 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp2 src2 vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmq2 out2 vcp src2 src2 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp3 src3 vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmq3 out3 vcp src3 src3 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp4 src4 vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmq4 out4 vcp src4 src4 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* range steering
* a unit that is off is dumped to ground, not opened, so its cascode stays saturated
* and it cannot spill charge into x when range changes
* switches at minimum width: they carry 50 nA, and their junctions on ich add leakage at 105 C
xms2 ich rng_h out2 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2 ich rng_b out2 vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2 out2 rng_h vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3 ich rng_h out3 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3 ich rng_b out3 vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3 out3 rng_h vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4 ich rng_h out4 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt4 ich rng_b out4 vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd4 out4 rng_h vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* 50 nA into the reset timer in lvl, one more charge unit
xmp9 src9 vbp vdd vdd sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmq9 ib_rst vcp src9 src9 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* m8 gate bias, 12 units of 50 nA into a stack of eight short nmos, about 1.0 V
* vb8 is 0.99 to 1.05 V over the corners (bias_dc)
* cascoded like the charge units: the overlap of a 96u drain on vb8 tied vbp to ground, and a
* vdd step then bent the charge current (line_step_ramp)
xmp8 src8 vbp vdd vdd sg13_hv_pmos w=96u l=16u ng=12 as=19.04p ad=16.32p ps=116.8u pd=100.1u
xmq8 vb8 vcp src8 src8 sg13_hv_pmos w=24u l=1u ng=3 as=6.12p ad=4.08p ps=37.36u pd=24.68u
xmn8a vb8 vb8 stack8a vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8b stack8a vb8 stack8b vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8c stack8b vb8 stack8c vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8d stack8c vb8 stack8d vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8e stack8d vb8 stack8e vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8f stack8e vb8 stack8f vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8g stack8f vb8 stack8g vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8h stack8g vb8 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u


* wire loads
* vbp runs over a vdd shield, so its wire load is to vdd: every femtofarad from vbp to ground
* takes its charge from the charge units when vdd steps, and x bends by that charge
xwvbp vbp vdd cparasitic c=40f
xwvcp vcp vss cparasitic c=25f
xwvcn vcn vss cparasitic c=15f
xwib ibias vss cparasitic c=20f
xwpr pref vss cparasitic c=10f
xwvb8 vb8 vss cparasitic c=10f
.ends bias
