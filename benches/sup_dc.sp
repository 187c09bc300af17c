himslope supervisor alone, vdd swept slowly up and down
.include circuits/sup.spice

* vdd reaches 2.7 V at 0.5 ms and rises at 0.2 mV/us to 2.99 V, goes on to the corner's vdd for
* 0.1 ms, comes back and falls at 0.2 mV/us to 2.7 V. At that rate the comparator trips about
* 3 mV past its dc threshold
vdd vdd 0 pwl(0 0 0.5m 2.7 1.95m 2.99 2.0m {vdd} 2.1m {vdd} 2.15m 2.99 3.6m 2.7)
vddl vddl 0 {vddl}

* vref through its source impedance
vref0 vref0 0 0.6
rvref vref0 vref 5k
cvref vref 0 1p

* 0.2 uA sink, a fifth of a 1 uA bench bias as the bias block takes it; the source falls away
* with its headroom, as a cascoded pmos source does
biib vdd ibias i = 1u * (1 - exp(-max(v(vdd, ibias), 0) / 0.1))
rib vdd ibias 100meg
cib ibias 0 1p
xnd ibias ibias 0 0 sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xns ib ibias 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loads as in the top: vso at the buffer's output, hold on the buffer's and the down-shifters'
* gates, vok on the reset gate in lvl
rvso vso1 vso 10k
vvso vso1 0 1.2
cvso vso 0 1p
chold hold 0 20f
cvok vok 0 5f
xwok vok 0 cparasitic c=10f
xwrs hold 0 cparasitic c=15f
xwbs ib 0 cparasitic c=10f

* the supervisor under test, and a second one whose bias input carries no current
* vdds runs from vdd to the supply pin, so its current is the supervisor's supply current
vdds vdd vdd_sup 0
xsup vref ib vso hold vok vddl vdd_sup 0 sup
xnb vref ib_none vso_nb hold_nb vok_nb vddl vdd 0 sup
cvso_nb vso_nb 0 1p
cvok_nb vok_nb 0 15f

.control
set num_threads=1
save v(vdd) v(vok) v(vok_nb) i(vdds)
tran 1u 3.6m 0 1u
write sup_dc.raw v(vdd) v(vok) v(vok_nb) i(vdds)
.endc
.end
