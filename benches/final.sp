himslope settled output with en high, range 0
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 {vdd}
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
* with en high the operating point is the settled state: the array holds no current,
* so x sits at the top of its range and r1 carries all of iref. The transient starts from it
* and confirms that it holds
tran 0.2u 40u
meas tran vso_avg avg v(vso) from=20u to=40u
meas tran vso_pp pp v(vso) from=20u to=40u
meas tran x_min min v(xdut.x) from=20u to=40u
if x_min < 1.8
  echo "final: x at $&x_min V, the array is not charged, so this is no settled state"
  quit 1
end
if vso_pp > 1m
  echo "final: vso moves by $&vso_pp V after settling"
  quit 1
end
echo "vso_v = $&vso_avg"
.endc
.end
