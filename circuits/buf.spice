.subckt buf inp out fb ib hold rst vdd vss

* bias reference and mirrors, 1 uA in, 2 uA tail, 6 uA output source
xmb ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt1 tail ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2 tail ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, w=40u l=4u at gm/id 16 (gm/id table, l=4u, tt)
xm1 n1 inp tail well sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm2 d2 fb tail well sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* input pair well, on vdd through a 2.5 khz low-pass
* the pair's gate-to-well capacitance, about 0.2 pF, couples the well into the 240 kOhm ramp node,
* -31 dB at 100 kHz with the well on vdd and rising 20 dB a decade. Above the pole the path is
* flat, at -63 dB at tt and -59 dB at fast, where the resistor is 37% low. The well draws only
* junction leakage, 1.2 nA at fast, which holds it 8.5 mV below vdd
* 11.8 MOhm in poly over field oxide, so a well that lags or leads vdd forward-biases nothing
xrw vdd well vss rhigh w=0.5u l=60u b=59
* 4.9 pF, placed over xrw
xcw well vss cap_cmim w=57u l=57u

* well start-up
* the hold pulls n1 to vdd, which would forward-bias the pair's drains into a well still 50 us
* behind. While hold is up, xwu lifts the well to vddl less a threshold, and from about 0.7 V of
* vdd xws takes it up with n1. The gate of xws swings to the well rather than vdd, so it stays off
* while the well sits above a falling vdd
xwu vdd hold well vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xws n1 well_g well well sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xwn well_g hold vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwp well_g hold well well sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* load mirror, long for offset
xm3 d2 d2 vss vss sg13_hv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 n1 d2 vss vss sg13_hv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output stage, 6 uA so it slews the 1 pF and ea load at over 1 V/us
* m6 w=200u l=0.45u: with vso_int at ground n1 rises no higher than the input pair's tail,
* about 1.3 V, so m6 sinks the 6 uA of the sources in triode; at 20/1 that left vso on a
* 3 mV floor, which a buck enabled at the release saw as a step (doc/failures.md), and at
* 200/0.45 the floor is under 0.3 mV. At 6 uA it runs in weak inversion at gm/id 27 with its
* gate at 0.54 V (dc sweep of m6 alone, tt), which keeps the second pole high
xm6 out n1 vss vss sg13_hv_nmos w=200u l=0.45u as=68p ad=68p ps=400.68u pd=400.68u
xmo1 out ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo2 out ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo3 out ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo4 out ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo5 out ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo6 out ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up hold, while vdd is too low to bias the loop
* n1 follows vdd, so m6 holds the output at ground and the gain stage starts from above its
* operating point; a clamp on the output instead leaves n1 low and vso steps up when it opens,
* and a pull-up to vddl couples vso up through cc as vddl rises
xsh n1 hold_g vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhg_n hold_g hold vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hold swings only to vddl, but it is high only while vdd is below about 1.1 V, where that turns
* the pull-up off, so the inverter draws no current at rest
xhg_p hold_g hold vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ramp reset
* rst ties n1 to the tail, about one vgs above ground, so m6 holds vso at ground, below the floor
* of the output stage. A pull-up to vdd in its place lifted n1 above the tail, the input pair
* conducted backwards into the load mirror and drew 150 uA with en low (supply, tt); limited to a
* copy of the bias it left n1 at no defined level, and the operating point with en high failed in
* 3 of 30 samples of final at tt and -40 C
* minimum size: it carries at most the 2 uA tail
xst n1 rst tail vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* miller compensation, 1 pF and a 20 kOhm zero-nulling resistor
xrz n1 cz vss rppd w=1u l=80u
xcc cz out cap_cmim w=26u l=26u

* input filter
* the ramp node is r1 (240 kOhm) once the ramp has settled, and the gate capacitance of m7, whose
* gate x then sits on vdd, couples vdd into it at -45 dB at 100 kHz. 10 pF puts a 66 kHz pole on
* every current injected there
xcf inp vss cap_cmim w=81.6u l=81.6u

* wiring
xc1 tail vss cparasitic c=5f
xc2 n1 vss cparasitic c=5f
xc3 d2 vss cparasitic c=5f
xc4 cz vss cparasitic c=3f
xc5 well vss cparasitic c=10f
xc6 well_g vss cparasitic c=2f
.ends buf
