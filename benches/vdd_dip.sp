himslope vdd dip after a finished ramp with vddl, clk, rst_n and en up, through the sequencer at 70 kHz
.include benches/ea_load.inc
.include benches/fixture.inc
.include benches/sequencer.inc
.include circuits/himslope.spice

* vdd falls to 0 in 10 us at 1.4 ms, stays there for 100 us and returns in 10 us. The bench's
* own parts are fed from vdd, as in the power-up benches.
vdd vdd 0 pwl(0 {vdd} 1.4m {vdd} 1.41m 0 1.51m 0 1.52m {vdd})
vbench vbench 0 pwl(0 {vdd} 1.4m {vdd} 1.41m 0 1.51m 0 1.52m {vdd})
vddl vddl 0 {vddl}
vref0 vref0 0 0.6

* logic pins
* range is 0 for the first ramp and 1 from 1.3 ms on, after that ramp has finished. The logic
* holds range 0 until the core's own restart after the dip, so the second ramp runs at range 1.
vrst rst0 0 pwl(0 0 2u 0 2.01u {vddl})
rrst rst0 rst_n 1k
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 pwl(0 0 1.3m 0 1.30001m {vddl})
rrange range0 range 1k

* 70 kHz, under the 75 kHz at which a clock edge can miss the 13.2 us reset hold of the core
xseq rst_n en range ss_done ramp_en ramp_range done ready vddl 0 sequencer fclk=70k
xfix vref0 vref ibias vso done ready ramp_en ramp_range vbench 0 fixture
xdut vref ibias ramp_en ramp_range vso done ready vddl vdd 0 himslope

* tighter truncation error, as in the ramp benches
.option trtol=1

.control
set num_threads=1
save v(vso) v(ss_done) v(vdd) v(xdut.rst) v(ready) v(en) v(ramp_en)
* 2 us steps, under the 3.57 us half phase of the 70 kHz clock
tran 1u 7m 0 2u
let run = v(vdd) - v(xdut.rst)
write dip.raw v(vso) v(ss_done) v(vdd) run v(ready) v(en) v(ramp_en)
.endc
.end
