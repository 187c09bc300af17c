himslope restarts after short en low pulses, mid-ramp and from the settled state, range 0
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* no sequencer here: en drives the analog top directly. The sequencer stretches every en low
* pulse past the 13.5 us hold, so through it this bench would pass with the analog hold removed.
* ss_done is the comparator's down-shifted output, done.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
* en low for 200 ns, 50 ns and 1 us mid-ramp, then the same widths after settling
ven en0 0 pwl(0 0 20u 0 20.01u {vddl}
+ 400u {vddl} 400.01u 0 400.2u 0 400.21u {vddl}
+ 800u {vddl} 800.01u 0 800.05u 0 800.06u {vddl}
+ 1200u {vddl} 1200.01u 0 1201u 0 1201.01u {vddl}
+ 2500u {vddl} 2500.01u 0 2500.2u 0 2500.21u {vddl}
+ 3800u {vddl} 3800.01u 0 3800.05u 0 3800.06u {vddl}
+ 5100u {vddl} 5100.01u 0 5101u 0 5101.01u {vddl})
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
* the last ramp ends about 1.2 ms after its release at slow, and the post takes the final value
* from the last 2% of the record, so the record runs 1.5 ms past the last pulse
tran 1u 6.6m 0 1u
let rst = v(xdut.rst)
write restart.raw v(vso) v(ss_done) v(en) rst
.endc
.end
