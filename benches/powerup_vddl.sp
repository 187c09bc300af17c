himslope power-up with vdd first and vddl 1 ms later
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 1m 0 1.01m {vddl})
vref0 vref0 0 0.6
* en is driven from the vddl domain, so it is high only once vddl is there
ren vddl en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso ss_done en range vbench 0 fixture
xdut vref ibias en range vso ss_done vddl vdd 0 himslope

* tighter truncation error: with the default, runs at some corners and crossings stopped with
* 'timestep too small' at the comparator's trip or the EN latch's flip
.option trtol=1

.control
set num_threads=1
save v(vso) v(xdut.rst) v(xdut.x)
tran 1u 2.5m 0 2u
meas tran vso_max max v(vso) from=20u to=1m
meas tran x_max max v(xdut.x) from=20u to=1m
meas tran t90 when v(vso)=1.08 rise=1
let vso_max_mv = vso_max * 1e3
let ramp_after_vddl = t90 gt 1.01e-3
echo "vso_max_mv = $&vso_max_mv"
echo "ramp_after_vddl = $&ramp_after_vddl"
.endc
.end
