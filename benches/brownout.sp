himslope vdd brown-outs under a settled ramp with vddl, clk, rst_n and en up, through the sequencer
.include benches/ea_load.inc
.include benches/fixture.inc
.include benches/sequencer.inc
.include circuits/himslope.spice

* each dip starts from a settled ramp, falls in 5 us and returns in 5 us, except the last,
* which returns in 1 us: to 2.9 V for 50 us at 1.3 ms, 2.8 V for 20 us at 1.6 ms, 2.6 V for
* 2 us at 3.0 ms, 2.2 V for 20 us at 4.4 ms, 1.5 V for 50 us at 5.8 ms, 0 V for 10 us at 7.2 ms
* and 2.6 V for 10 us at 8.6 ms. The bench's own parts are fed from vdd, as in the power-up benches.
vdd vdd 0 pwl(0 {vdd}
+ 1.300m {vdd} 1.305m 2.9 1.355m 2.9 1.360m {vdd}
+ 1.600m {vdd} 1.605m 2.8 1.625m 2.8 1.630m {vdd}
+ 3.000m {vdd} 3.005m 2.6 3.007m 2.6 3.012m {vdd}
+ 4.400m {vdd} 4.405m 2.2 4.425m 2.2 4.430m {vdd}
+ 5.800m {vdd} 5.805m 1.5 5.855m 1.5 5.860m {vdd}
+ 7.200m {vdd} 7.205m 0 7.215m 0 7.220m {vdd}
+ 8.600m {vdd} 8.605m 2.6 8.615m 2.6 8.616m {vdd})
rbench vdd vbench 1
cbench vbench 0 1p
vddl vddl 0 {vddl}
vref0 vref0 0 0.6

* logic pins
vrst rst0 0 pwl(0 0 2u 0 2.01u {vddl})
rrst rst0 rst_n 1k
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xseq rst_n en range ss_done ramp_en ramp_range done ready vddl 0 sequencer
xfix vref0 vref ibias vso done ready ramp_en ramp_range vbench 0 fixture
xdut vref ibias ramp_en ramp_range vso done ready vddl vdd 0 himslope

.option trtol=1

.control
set num_threads=1
save v(vso) v(ss_done) v(vdd) v(xdut.rst) v(xdut.x) v(xdut.xramp.y)
* the last ramp settles about 1.2 ms after its release at slow, and the final value comes from
* the last 2% of the record
tran 1u 10.3m 0 2u
let rst = v(xdut.rst)
let x = v(xdut.x)
let y = v(xdut.xramp.y)
write brownout.raw v(vso) v(ss_done) v(vdd) rst x y
.endc
.end
