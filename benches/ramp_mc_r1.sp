himslope fresh start at range 1 through the sequencer, for the mismatch rows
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
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 {vddl}
rrange range0 range 1k

xseq rst_n en range ss_done ramp_en ramp_range done ready vddl 0 sequencer
xfix vref0 vref ibias vso done ready ramp_en ramp_range vbench 0 fixture
xdut vref ibias ramp_en ramp_range vso done ready vddl vdd 0 himslope

* tighter truncation error: with the default, about one mismatch sample in 30 stopped with
* 'timestep too small' as the SS_DONE comparator began to switch
.option trtol=1

.control
set num_threads=1
save v(vso) v(ss_done) v(en) v(xdut.rst)
tran 2u 5.8m 0 2u
let rst = v(xdut.rst)
write start.raw v(vso) v(ss_done) v(en) rst
.endc
.end
