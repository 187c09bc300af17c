himslope ramp at range 1 through the sequencer: fresh start, then a restart after 20 us of en low
.include benches/ea_load.inc
.include benches/fixture.inc
.include benches/sequencer.inc
.include circuits/himslope.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6

* logic pins
vrst rst0 0 pwl(0 0 2u 0 2.01u {vddl})
rrst rst0 rst_n 1k
ven en0 0 pwl(0 0 20u 0 20.01u {vddl} 6.5m {vddl} 6.50001m 0 6.52m 0 6.52001m {vddl})
ren en0 en 1k
vrange range0 0 {vddl}
rrange range0 range 1k

xseq rst_n en range ss_done ramp_en ramp_range done ready vddl 0 sequencer
xfix vref0 vref ibias vso done ready ramp_en ramp_range vbench 0 fixture
xdut vref ibias ramp_en ramp_range vso done ready vddl vdd 0 himslope

* tighter truncation error: with the default, runs at some corners and crossings stopped with
* 'timestep too small' at the comparator's trip or the EN latch's flip
.option trtol=1

.control
set num_threads=1
save v(vso) v(ss_done) v(en) v(ramp_en)
tran 2u 13m 0 2.5u
write ramp.raw v(vso) v(ss_done) v(en) v(ramp_en)
.endc
.end
