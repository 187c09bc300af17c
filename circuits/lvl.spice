.subckt lvl en range done_h rok vok hold ibt rst range_h range_b done ready vddl vdd vss

* en, vddl side complement
xien_n enl_b en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide: hv pmos has under 0.3 V of overdrive at 1.08 V and -40 C
xien_p enl_b en vddl vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* en up-shifter
* pull-downs 8x the latch pmos, so 1.08 V of gate drive still flips it at the slow corner
xen_n1 en_hb en vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xen_n2 en_hi enl_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xen_p1 en_hb en_hi vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_p2 en_hi en_hb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* defined reset with vddl absent: both pull-downs are then off, and this leak (0.3 to 0.4 uA,
* only while en is high) settles the latch at en low, so the ramp stays in reset
xen_k1 en_hi vdd en_k vss sg13_hv_nmos w=0.3u l=150u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xen_k2 en_k vdd vss vss sg13_hv_nmos w=0.3u l=150u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* skew the latch toward en low as vdd rises from 0
* mos capacitors of 2 um square, each in inversion only while its node leans toward run
* with none the latch comes up in run at tt and slow when vdd rises before vddl, and half the
* area still holds reset at every corner while vddl is absent
* a mim in their place stopped powerup_vddl at tt on a timestep error at the latch's flip
xen_cb vdd en_hb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_ci vss en_hi vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset request while en is low, iref is not yet up or vdd is under the supervisor's threshold
xrs_n1 rq en_hi rs_n vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_n2 rs_n rok rs_m vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_n3 rs_m vok vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_p1 rq en_hi vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_p2 rq rok vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_p3 rq vok vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrq_n rq_b rq vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrq_p rq_b rq vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset hold
* the reset lasts until about 12 us after the request ends, whatever its width, so the array
* is empty before the next ramp. The request precharges the timer to vdd, and a 50 nA sink
* then discharges 0.36 pF toward the threshold of a long inverter.
* the timer rests at ground while the ramp runs, where gmin stepping also pulls it, so the
* operating point with en high converges. A timer that rested at vdd made it fail.
xht_d ibt ibt vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xht_s tmr ibt vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xht_p tmr rq_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xht_c tmr vss cap_cmim w=15.5u l=15.5u
xht_n1 exp tmr vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xht_p1 exp tmr vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xht_n2 emp_b exp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xht_p2 emp_b exp vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xht_n3 emp emp_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xht_p3 emp emp_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset out, 2 um devices: rst drives about 0.1 pF of switch gates
xrt_n1 rst rq_b rt_n vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt_n2 rt_n emp vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt_p1 rst rq_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt_p2 rst emp vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* range, vddl side complement
xirg_n rgl_b range vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirg_p rgl_b range vddl vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* range up-shifter, sized as the en one; its two inverters give range_b and range_h
xrg_n1 rg_hb range vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrg_n2 rg_hi rgl_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrg_p1 rg_hb rg_hi vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg_p2 rg_hi rg_hb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg_o1 range_b rg_hi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrg_o2 range_b rg_hi vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrg_o3 range_h range_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrg_o4 range_h range_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ss_done held low while the ramp is in reset, where the threshold has no iref yet
* minimum-size nand: it drives only the down-shifter, 0.4 ns into 20 fF (delay table, ss)
xdg_n1 done_hb done_h dg_n vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdg_n2 dg_n rst_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdg_p1 done_hb done_h vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdg_p2 done_hb rst_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb_n rst_b rst vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb_p rst_b rst vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ss_done down-shifter, a vddl nor of done_hb and hold; the gates take the full vdd swing
* without it the output inverter sees done_hb at 0 V while vdd is absent and drives ss_done high
xdn_n1 dn done_hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_n2 dn hold vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_p1 dn_p hold vddl vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn_p2 dn done_hb dn_p vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ss_done driver, two vddl inverters
* the nor's drains pick up its 3.3 V gate swing, so the nor drives only an inner node
* the first inverter is long, so its edge is slower than the output stage's, which then absorbs
* its own gate-drain charge instead of passing it to the pin
* 15 ns of delay and 1.5 ns edges into 20 fF (delay table, ss)
xdo_n1 dnb dn vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo_p1 dnb dn vddl vddl sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdo_n2 done dnb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo_p2 done dnb vddl vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* core state down-shifter, a vddl nor of rst and hold built as the ss_done one
* ready is low while the core is held in reset, and while vdd is absent, where hold is high
xrd_n1 ready_nor rst vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd_n2 ready_nor hold vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd_p1 ready_p hold vddl vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrd_p2 ready_nor rst ready_p vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ready driver, two vddl inverters as in the ss_done driver, so the 3.3 v swing that the nor's
* drains pick up from rst stays off the flop input
* 15 ns of delay and 1.5 ns edges into 20 fF (delay table, ss)
xro_n1 ready_b ready_nor vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xro_p1 ready_b ready_nor vddl vddl sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xro_n2 ready ready_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xro_p2 ready ready_b vddl vddl sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xwrs rst vss cparasitic c=20f
xwrq rq vss cparasitic c=5f
xwtm tmr vss cparasitic c=5f
xwex exp vss cparasitic c=5f
xwem emp_b vss cparasitic c=5f
xwep emp vss cparasitic c=5f
xwen en vss cparasitic c=10f
xwrg range vss cparasitic c=10f
xwrh range_h vss cparasitic c=10f
xwrb range_b vss cparasitic c=10f
xwdn done vss cparasitic c=10f
xwdi dn vss cparasitic c=3f
xwdb dnb vss cparasitic c=3f
xwry ready vss cparasitic c=10f
xwyn ready_nor vss cparasitic c=5f
xwyb ready_b vss cparasitic c=5f
.ends lvl
