himslope power-up with vdd first and vddl 1 ms later, through the sequencer
.include benches/ea_load.inc
.include benches/fixture.inc
.include benches/sequencer.inc
.include circuits/himslope.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 1m 0 1.01m {vddl})
vref0 vref0 0 0.6

* logic pins
* en and rst_n are driven from the vddl domain, so they are high only once vddl is there.
* Until vddl passes half its value the bridges read every logic input low and the logic sits in
* reset, and its outputs, which follow vddl, stay at 0. The rows judge the analog side, which
* sees only those outputs.
rrst vddl rst_n 1k
ren vddl en 1k
vrange range0 0 0
rrange range0 range 1k

xseq rst_n en range ss_done ramp_en ramp_range done ready vddl 0 sequencer
xfix vref0 vref ibias vso done ready ramp_en ramp_range vbench 0 fixture
xdut vref ibias ramp_en ramp_range vso done ready vddl vdd 0 himslope

* tighter truncation error: with the default, runs at some corners and crossings stopped with
* 'timestep too small' at the comparator's trip or the EN latch's flip
.option trtol=1

.control
set num_threads=1
save v(vso) v(vdd) v(xdut.rst) v(xdut.x)
* a 1 us maximum step: with 2 us this deck stopped at slow with 'timestep too small' as vddl
* arrived, with ngspice naming vref (doc/failures.md)
tran 1u 2.5m 0 1u
* vso from the time vdd passes 1 V: below that neither clamp holds vso yet, and with vddl absent
* the buffer's output sources can lift it; that part is printed as vso_below_mv and not held to
* the row
meas tran t_on when v(vdd)=1 rise=1
meas tran vso_below max v(vso) from=0 to=$&t_on
meas tran vso_max max v(vso) from=$&t_on to=1m
meas tran x_max max v(xdut.x) from=20u to=1m
meas tran t90 when v(vso)=1.08 rise=1
let vso_max_mv = vso_max * 1e3
let vso_below_mv = vso_below * 1e3
let ramp_after_vddl = t90 gt 1.01e-3
echo "vso_max_mv = $&vso_max_mv"
echo "vso_below_mv = $&vso_below_mv"
echo "ramp_after_vddl = $&ramp_after_vddl"
.endc
.end
