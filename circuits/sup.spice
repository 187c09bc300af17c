.subckt sup vref ib vso hold vok vddl vdd vss

* divider
* 7 of 33 equal 75 um segments below the tap put the falling trip at 33/7 x vref = 2.829 V, and
* xrh adds 0.72 of a segment while the output says undervoltage, for a rising trip near 2.89 V.
* Each side is one folded resistor: with a node between every segment, gmin stepping held the
* tap below vref until gmin was under 1e-9 S, and the operating point with en high failed
xrh vdd dtop vss rhigh w=0.5u l=54u
* a few kOhm against the 7 MOhm chain
xhy dtop ok_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrt dtop tap vss rhigh w=0.5u l=75u b=25
xrb tap vss vss rhigh w=0.5u l=75u b=6
* about a quarter of the tap's capacitance, so the tap follows a fast vdd edge within 0.12 us
* instead of 0.5 us (the pair's gate is most of that capacitance)
xcu tap vdd cap_cmim w=7u l=7u

* vref through twice the divider's output resistance
* it carries no current, so it adds no error, and it keeps the comparator's kick off the vref pin.
* Under gmin stepping the two inputs then sag together
xrv vref vref_in vss rhigh w=0.5u l=139u b=5

* bias, 0.2 uA from the bias block
* l=20u at gm/id 5 (gm/id table, tt) for matching of the copies
xmb ib ib vdd vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three copies, 0.6 uA: with 0.2 uA, a gmin of 1e-7 S held n1 at ground at the slow corner
xmt tail ib vdd vdd sg13_hv_pmos w=6u l=20u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* half a copy, 0.1 uA: with 0.3 uA, n2 held undervoltage to a smaller gmin, and the operating
* point with en high failed at the slow corner
xm7 n2 ib vdd vdd sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 50 nA into the enable diode
xme vbn ib vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmed vbn vbn vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* the divider multiplies the input offset by 4.7; 20/2 at gm/id 21 and a 2/10 load at gm/id 9
* (gm/id tables, tt) give about 1.4 mV of sigma at the input, under the 1.8 mV that the divider's
* own mismatch gives. 40/4 and 4/20 halved that at four times the gate area, and the tap lagged
* vdd by 1.4 us
xm1 d1 tap tail tail sg13_hv_pmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xm2 n1 vref_in tail tail sg13_hv_pmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xm3 d1 d1 vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 n1 d1 vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gain stage, n2 high for undervoltage
* xm6 sinks only through xm6e, which only the bias turns on, and xlk pulls n2 up from vdd alone,
* so without bias n2 rests high and the output says undervoltage
* small gate on n1; it takes the 0.1 uA of xm7 at gm/id 15 (gm/id table, tt)
xm6 n2 n1 s6 vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 times the enable diode, so it never limits xm6
xm6e s6 vbn vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* a 1/32 copy of the detector's upper diode
xlk n2 vdd_mid vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* supply good, only with vdd_low released
* small gates: each drives one gate
xo_n1 ok_raw n2 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_n2 ok_raw vdd_low vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_p1 ok_p vdd_low vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_p2 ok_raw n2 ok_p vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xob_n ok_b ok_raw vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob_p ok_b ok_raw vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* spike filter
* 1 MOhm and 75 fF delay ok_b by about 75 ns, well under the 0.26 to 0.29 us in which the settled
* vso of the core without the supervisor leaves 1% after vdd starts a 5 us fall from its corner
* value to 2.2 V (tt and fast); vso moves that early through the supply rejection, not the trip
xrf ok_b flt vss rhigh w=0.5u l=340u
xcf flt vss cap_cmim w=7u l=7u

* out
* vdd_low gates it once more: below about 0.6 V of vdd the gates before it lag a fast vdd ramp,
* and vdd_low alone follows it there
* 4/0.45 and 2/0.45 drive the reset gate in lvl and its 10 fF of wire
xok_n1 vok flt vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xok_n2 vok vdd_low vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xok_p1 vok_p vdd_low vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xok_p2 vok flt vok_p vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vdd presence, seen from the vddl side
* hold stays at vddl until vdd is above about 1.1 V, past the point where rst is driven and below
* the one where the reference is up; it holds the buffer while its loop has no headroom
* the leak runs from vddl so vdd_sense is defined at vdd = 0, and its gate is kept small because
* the channel it forms as vddl rises is drawn from vdd_sense
* the inverter nmos is four times the pmos, so hold falls before vdd_sense reaches mid-supply
xvp_f vdd vdd vdd_sense vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvp_k vdd_sense vddl vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xvp_n hold vdd_sense vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvp_p hold vdd_sense vddl vddl sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vso clamp while hold is high
* below about 0.8 V of vdd the buffer's output sources, gated from a bias line that the sinks
* pull low, outrun m6, whose gate the hold pulls only to vdd. The clamp opens with the buffer's
* own hold, when m6 already holds vso at ground
xvc vso hold vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vso clamp while vdd is low, from vdd alone
* with vddl absent hold is low and xvc is open, and the reset latch's flip near 0.75 V of vdd
* couples into vso through the buffer's miller capacitor. vdd_ok sits two pmos diodes below vdd
* over a resistor, which holds it at ground at low vdd, where the diodes carry nothing.
* vdd_low follows vdd until vdd_ok passes the inverter's threshold, at 1.38, 1.83 and 2.20 V of
* vdd at fast, tt and slow (block bench at 5 mV/us), after the buffer has its bias; with one diode
* it fell at 0.87 V at fast and vso rose to 0.17 V (powerup_vddl)
xpo_d1 vdd_mid vdd_mid vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo_d2 vdd_ok vdd_ok vdd_mid vdd_mid sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4.4 MOhm, 0.4 uA at 3.3 V
xpo_r vdd_ok vss vss rhigh w=0.5u l=1500u
xpo_n vdd_low vdd_ok vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* a 1/32 copy of the upper diode, so it sources a few tens of nA and draws no crowbar current
* once vdd_ok is up; 2/0.45 there drew 8 uA at 3.3 V
xpo_p vdd_low vdd_mid vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* a fast vdd ramp outruns that copy, so 54 fF, twice the load on vdd_low, lift it with vdd
xpo_c vdd_low vdd cap_cmim w=6u l=6u
* 10/0.45 sinks the coupled charge within a few ns
xvl vso vdd_low vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
xwtap tap vss cparasitic c=5f
xwvr vref_in vss cparasitic c=3f
xwtop dtop vss cparasitic c=3f
xwtl tail vss cparasitic c=5f
xwd1 d1 vss cparasitic c=3f
xwn1 n1 vss cparasitic c=3f
xwn2 n2 vss cparasitic c=3f
xws6 s6 vss cparasitic c=2f
xwbn vbn vss cparasitic c=3f
xwib ib vss cparasitic c=5f
xwor ok_raw vss cparasitic c=3f
xwob ok_b vss cparasitic c=5f
xwfl flt vss cparasitic c=3f
xwpo vdd_ok vss cparasitic c=3f
xwpm vdd_mid vss cparasitic c=3f
xwpl vdd_low vss cparasitic c=5f
xwvs vdd_sense vss cparasitic c=3f
.ends sup
