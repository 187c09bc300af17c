himslope power-up with en high, vdd from 0 in 10 us
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

.param trise=10u
vdd vdd 0 pwl(0 0 {trise} {vdd})
vbench vbench 0 pwl(0 0 {trise} {vdd})
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 {vddl}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso vbench 0 fixture
xdut vref ibias en range vso ss_done vddl vdd 0 himslope

.control
set num_threads=1
save v(vso) v(ss_done) v(xdut.rst)
tran 1u 2m 0 2u uic
meas tran t_rel when v(xdut.rst)={vdd/2} fall=1
meas tran vso_pre max v(vso) from=0 to=t_rel
meas tran t90 when v(vso)=1.08 rise=1
meas tran t_done when v(ss_done)={vddl/2} rise=1
let vso_pre_mv = vso_pre * 1e3
let early_done = t_done < t90
let release_us = t_rel * 1e6
echo "vso_pre_mv = $&vso_pre_mv"
echo "early_done = $&early_done"
echo "release_us = $&release_us"
.endc
.end
