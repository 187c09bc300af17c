himslope vdd step from 3.6 to 3.0 v and back mid-ramp, range 0, en on the analog top
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* no sequencer: its clock would hold the step under 2.5 us. ss_done is the comparator's
* down-shifted output, done. The steps fall at about a third of the ramp and rise at about two
* thirds, at every corner from 3.6 V whatever its own vdd.

vdd vdd 0 pwl(0 3.6 400u 3.6 401u 3.0 800u 3.0 801u 3.6)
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
* fall by 0.0002 mV and the overshoot by 0.000002 mV at tt, for 25 s of cpu in place of 32 s
save v(vso) v(ss_done) v(en) v(vdd) v(ready)
tran 10u 2m 0 10u
write line_step_ramp.raw v(vso) v(ss_done) v(en) v(vdd) v(ready)
.endc
.end
