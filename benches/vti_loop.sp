himslope v-to-i loop gain in the settled state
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

xfix vref0 vref ibias vso ss_done en range vbench 0 fixture
xdut vref ibias en range vso ss_done vddl vdd 0 himslope

.control
set num_threads=1
op
let error = abs(v(xdut.xvti.fb)-v(vref))
if error > 0.005
  echo "vti_loop: rref sits $&error V off vref, so the loop is not closed"
  quit 1
end

* tian: voltage injection, then current injection at the follower's source
alter @v.xdut.xvti.vprobe[acmag] = 1
alter @i.xdut.xvti.iprobe[acmag] = 0
ac dec 20 1 1g
set voltage_run = $curplot
let vv = v(xdut.xvti.fbg)
let iv = i(v.xdut.xvti.vprobe)
alter @v.xdut.xvti.vprobe[acmag] = 0
alter @i.xdut.xvti.iprobe[acmag] = 1
ac dec 20 1 1g
let tloop = -1/(1-1/(2*({$voltage_run}.iv*v(xdut.xvti.fbg)-{$voltage_run}.vv*i(v.xdut.xvti.vprobe))+{$voltage_run}.vv+i(v.xdut.xvti.vprobe)))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
write vti_loop.raw frequency tloop

let ugf = -1
let phu = -1e30
let gdc = -1e30
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=$&ugf
end
meas ac gdc find tdb at=1
if phu > -1e29
  let pm = 180+phu
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
else
  echo "pm_deg = failed"
  echo "ugf_hz = failed"
end
if gdc > -1e29
  echo "gain_db = $&gdc"
else
  echo "gain_db = failed"
end
.endc
.end
