himslope output supply rejection after the ramp
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 dc {vdd} ac 1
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
op
if v(xdut.x) < 1.8
  echo "psrr: x is not at the top of its range, so this is no settled state"
  quit 1
end
* the buck switches at 500 kHz; make characterise reads the whole sweep from psrr.raw
ac dec 20 10 10meg
meas ac gain_db find vdb(vso) at=100k
meas ac gain_500k_db find vdb(vso) at=500k
let psrr = -gain_db
let psrr_500k = -gain_500k_db
echo "psrr_db = $&psrr"
echo "psrr_500k_db = $&psrr_500k"
write psrr.raw v(vso)
.endc
.end
