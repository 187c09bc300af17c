.subckt sup vref ib vso hold vok vddl vdd vss

* divider
* 7 of 33 equal 75 um segments to the tap put the falling trip at 33/7 x vref = 2.829 V, and xrh
* adds 0.72 of a segment above them while vdd is low, which puts the rising trip near 2.89 V.
* Each side is one folded resistor: with a node between every segment, gmin stepping held the
* tap below vref until gmin was under 1e-9 S, the reset let go of x only then, and the
* operating point with en high failed
xrh vdd dtop vss rhigh w=0.5u l=54u
xhy dtop ok_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrt dtop tap vss rhigh w=0.5u l=75u b=25
xrb tap vss vss rhigh w=0.5u l=75u b=6

* vref through twice the divider's output resistance
* it carries no current, so it adds no error, and it keeps the comparator's kick off the vref pin.
* It also holds the comparator in step under gmin stepping, where the tap sags: with vref direct,
* the output stayed at undervoltage until gmin was under about 3e-8 S at the slow corner, the reset
* let go of x just as x climbed to vdd, and the operating point with en high failed
xrv vref vref_in vss rhigh w=0.5u l=139u b=5

* bias, 0.2 uA sunk by the bias block
xmb ib ib vdd vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt tail ib vdd vdd sg13_hv_pmos w=6u l=20u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm7 n2 ib vdd vdd sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xme vbn ib vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmed vbn vbn vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, 0.6 uA
* the divider multiplies the input offset by 4.7, so the pair and its load are sized for offset:
* 40/4 at gm/id 21 and 4/20 at gm/id 9 (gm/id tables, tt) give about 0.7 mV of sigma at the input.
* Under 0.3 uA of tail, gmin stepping starved n1 and the operating point with en high failed at
* the slow corner
xm1 d1 tap tail tail sg13_hv_pmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xm2 n1 vref_in tail tail sg13_hv_pmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xm3 d1 d1 vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 n1 d1 vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gain stage, n2 high for undervoltage
* xm6 sinks through xm6e, which only the bias turns on, and xlk, a 1/32 copy of the vdd detector's
* diode current, pulls n2 up; so without bias n2 rests high and the output says undervoltage
xm6 n2 n1 s6 vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6e s6 vbn vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlk n2 vdd_mid vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* supply good, only with vdd_low released
xo_n1 ok_raw n2 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_n2 ok_raw vdd_low vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_p1 ok_p vdd_low vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_p2 ok_raw n2 ok_p vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xob_n ok_b ok_raw vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob_p ok_b ok_raw vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* spike filter, 1 MOhm and 75 fF
xrf ok_b flt vss rhigh w=0.5u l=340u
xcf flt vss cap_cmim w=7u l=7u

* out, gated by vdd_low once more: below about 0.6 V of vdd the gates before it lag a fast vdd
* ramp, and vdd_low alone follows it there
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
* below about 0.8 v of vdd the buffer's output sources, gated from a bias line that the sinks pull
* low, outrun m6, whose gate the hold pulls only to vdd. The clamp opens with the buffer's own
* hold, when m6 already holds vso at ground.
xvc vso hold vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vso clamp while vdd is low, from vdd alone
* with vddl absent hold is low and xvc is open, and the reset latch's flip near 0.75 V of vdd
* couples into vso through the buffer's miller capacitor. vdd_ok sits two pmos diodes below vdd
* over a resistor; at low vdd, where the diodes carry nothing, the resistor holds it at ground.
* vdd_low follows vdd until vdd_ok passes the inverter's threshold, near 1.4 V of vdd at fast and
* 2.3 V at slow, past the point where the buffer's reset pull-up has its bias. With one diode
* it fell at 0.87 V at fast, and vso rose to 0.17 V (powerup_vddl).
* The inverter's pmos is a 1/32 copy of the upper diode, so it sources a few tens of nA and draws
* no crowbar current once vdd_ok is up
xpo_d1 vdd_mid vdd_mid vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo_d2 vdd_ok vdd_ok vdd_mid vdd_mid sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo_r vdd_ok vss vss rhigh w=0.5u l=1500u
xpo_n vdd_low vdd_ok vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo_p vdd_low vdd_mid vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* a fast vdd ramp outruns that copy, so a capacitor lifts vdd_low with vdd while vdd_ok is low
xpo_c vdd_low vdd cap_cmim w=6u l=6u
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
