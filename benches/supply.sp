himslope vdd current after the ramp, with en high and then with en low
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
* the operating point starts the settled ramp; en falls at 60 us
ven en0 0 pwl(0 {vddl} 60u {vddl} 60.01u 0)
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready vddl vdd 0 himslope

.control
set num_threads=1
tran 0.2u 120u

* en high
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

* en low, 20 us on
meas tran idd_off avg i(vdd) from=80u to=120u
meas tran vso_off max v(vso) from=80u to=120u
meas tran rst_off min v(xdut.rst) from=80u to=120u
meas tran vdd_off min v(vdd) from=80u to=120u
if vso_off > 0.05 | rst_off < vdd_off - 0.1
  echo "supply: the ip is not in reset with en low (vso $&vso_off V, rst $&rst_off V)"
  quit 1
end
let idd_off_ua = -idd_off * 1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
