himslope fresh start at range 0 with en on the analog top, for the mismatch rows
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* no sequencer: the spread of the ramp is the analog core's, and the sequencer's clock would
* hold the step under 2.5 us. ss_done is the comparator's down-shifted output, done.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso ss_done ready en range vbench 0 fixture
xdut vref ibias en range vso ss_done ready vddl vdd 0 himslope

* tighter truncation error, as in every bench with a comparator trip
.option trtol=1

.control
set num_threads=1
* the edges set the timepoints, so a 10 us maximum step costs little: against 1 us it moved the
* 10-90% time by at most 0.003% and the release rise by at most 0.001% (tt, -40 C, two samples)
save v(vso) v(ss_done) v(en) v(xdut.rst) v(xdut.vso_int)
tran 10u 1.6m 0 10u
let rst = v(xdut.rst)
let vso_int = v(xdut.vso_int)
write start.raw v(vso) v(ss_done) v(en) rst vso_int
.endc
.end
