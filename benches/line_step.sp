himslope settled vso against a vdd step from 3.6 to 3.0 v and back, 1 us edges
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* the same levels at every corner, whatever its own vdd; 3.0 V stays above the supervisor's
* falling threshold, so the core must not reset
vdd vdd 0 pwl(0 3.6 30u 3.6 31u 3.0 130u 3.0 131u 3.6)
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 {vddl}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready vddl vdd 0 himslope

.control
set num_threads=1
* the transient starts from the same operating point, so it is checked to be the settled state
op
if v(xdut.x) < 1.8
  echo "line_step: x is not at the top of its range, so this is no settled state"
  quit 1
end
if v(ready) < 0.5 * v(vddl)
  echo "line_step: ready is low at the operating point"
  quit 1
end
save v(vdd) v(vso) v(ready)
tran 0.1u 230u 0 1u
write line_step.raw v(vdd) v(vso) v(ready)
.endc
.end
