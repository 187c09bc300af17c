himslope en low from the settled state, through the sequencer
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
* the logic starts in reset, so the settled state is reached by a ramp at range 0
ven en0 0 pwl(0 0 20u 0 20.01u {vddl} 1.5m {vddl} 1.50001m 0)
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xseq rst_n en range ss_done ramp_en ramp_range done ready vddl 0 sequencer
xfix vref0 vref ibias vso done ready ramp_en ramp_range vbench 0 fixture
xdut vref ibias ramp_en ramp_range vso done ready vddl vdd 0 himslope

* tighter truncation error, as in the ramp benches
.option trtol=1

.control
set num_threads=1
save v(vso) v(en) v(xdut.xramp.y) v(xdut.x)
tran 20n 1.54m 0 1u
meas tran x_start find v(xdut.x) at=1.496m
if x_start < 1.8
  echo "disable: x at $&x_start V before en falls, so the run did not start from the settled state"
  quit 1
end
let y = v(xdut.xramp.y)
write disable.raw v(vso) v(en) y

* the array 10 us after en falls: the voltage across it, and how far x still is from its rest
* level at the end of the record, where the plates sit at the multiplier diodes' voltage
meas tran x_10us find v(xdut.x) at=1.510005m
meas tran y_10us find v(xdut.xramp.y) at=1.510005m
meas tran x_rest avg v(xdut.x) from=1.535m to=1.54m
let plates = 1e3 * max(abs(x_10us - y_10us), abs(x_10us - x_rest))
echo "plates_10us_mv = $&plates"
.endc
.end
