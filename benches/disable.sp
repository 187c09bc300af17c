himslope en low from the settled state
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 pwl(0 {vddl} 5u {vddl} 5.01u 0)
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso ss_done en range vbench 0 fixture
xdut vref ibias en range vso ss_done vddl vdd 0 himslope

.control
set num_threads=1
* the operating point with en high is the settled state
save v(vso) v(en) v(xdut.xramp.y) v(xdut.x)
tran 20n 40u 0 50n
meas tran x_start find v(xdut.x) at=4u
if x_start < 1.8
  echo "disable: x at $&x_start V before en falls, so the run did not start from the settled state"
  quit 1
end
let y = v(xdut.xramp.y)
write disable.raw v(vso) v(en) y

* both plates 10 us after en falls
meas tran x_10us find v(xdut.x) at=15.005u
meas tran y_10us find v(xdut.xramp.y) at=15.005u
let plates = 1e3 * max(abs(x_10us), abs(y_10us))
echo "plates_10us_mv = $&plates"
.endc
.end
