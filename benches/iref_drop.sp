himslope restarts after vref drops for 2 us, mid-ramp and from the settled state, range 0
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* no sequencer here, as in restart: en drives the analog top directly, so the reset hold alone
* times each restart. ss_done is the comparator's down-shifted output, done.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
* the reference source falls to 0 in 1 us and comes back 1 us later, so iref_ok drops with no edge on en
vref0 vref0 0 pwl(0 0.6 400u 0.6 401u 0 402u 0 403u 0.6
+ 1800u 0.6 1801u 0 1802u 0 1803u 0.6)
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso ss_done ready en range vbench 0 fixture
xdut vref ibias en range vso ss_done ready vddl vdd 0 himslope

* tighter truncation error: with the default, about one mismatch sample in 30 stopped with
* 'timestep too small' as the SS_DONE comparator began to switch
.option trtol=1

.control
set num_threads=1
save v(vso) v(ss_done) v(en) v(xdut.rst)
tran 1u 3.2m 0 1u
let rst = v(xdut.rst)
write restart.raw v(vso) v(ss_done) v(en) rst
.endc
.end
