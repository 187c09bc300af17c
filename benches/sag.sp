himslope settled vso against a slow vdd sag, with and without the supervisor's reset
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* both circuits share the supply, which falls at 1 mV/us from 1.3 ms on to 2.4 V
vdd vdd 0 pwl(0 {vdd} 1.3m {vdd} {1.3m + (vdd - 2.4) * 1m} 2.4)
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

* the whole circuit, with the supervisor
xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready vddl vdd 0 himslope

* the same circuit without it: hold and vok are held at their supply-good levels through about
* the output resistance of the supervisor's gates, and the bias sink feeds a resistor from vdd
xfixc vref0 vrefc ibiasc vso_core donec readyc en range vbench 0 fixture
xcore vrefc ibiasc en range vso_core donec readyc hold_core vok_core ib_core vddl vdd 0 himslope_core
rhold hold_core 0 10k
rvok vdd vok_core 20k
rib vdd ib_core 1meg

.option trtol=1

.control
set num_threads=1
save v(vdd) v(vso_core) v(xdut.vok)
tran 1u 2.6m 0 2u
write sag.raw v(vdd) v(vso_core) v(xdut.vok)
.endc
.end
