himslope output noise after the ramp
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 dc 0.6 ac 1
ven en0 0 {vddl}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready vddl vdd 0 himslope

.control
set num_threads=1
* the operating point with en high is the settled state; the default solver, since klu breaks .noise
op
if v(xdut.x) < 1.8
  echo "noise: x is not at the top of its range, so this is no settled state"
  quit 1
end
noise v(vso) vref0 dec 20 5 200k
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
