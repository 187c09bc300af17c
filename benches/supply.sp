himslope vdd current after the ramp, en high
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
tran 0.2u 60u
meas tran idd avg i(vdd) from=20u to=60u
meas tran x_min min v(xdut.x) from=20u to=60u
meas tran vso_avg avg v(vso) from=20u to=60u
if x_min < 1.8
  echo "supply: x at $&x_min V, not the settled state"
  quit 1
end
if abs(vso_avg - 1.2) > 0.06
  echo "supply: vso at $&vso_avg V, not the settled state"
  quit 1
end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
