himslope v-to-i loop gain in the settled state
.include benches/ea_load.inc
.include benches/fixture.inc

* the whole circuit with the v-to-i feedback pins apart, otherwise as circuits/himslope.spice
.subckt himslope_open vref ibias en range vso done ready fb fbg vddl vdd vss
xlvl en range done_h rok vok hold ib_rst rst range_h range_b done ready vddl vdd vss lvl
xbias ibias range_h range_b x ib_vti ib_buf ib_cmp ib_iok ib_rst ib_sup vb8 vdd vss bias
xvti vref ib_vti d iref2 ib_iok rok fb fbg vdd vss vti
xramp x d vb8 rst vso_int vdd vss ramp
xbuf vso_int vso vso ib_buf hold rst vdd vss buf
xcmp vso iref2 ib_cmp done_h vdd vss cmp
xsup vref ib_sup vso hold vok vddl vdd vss sup

* wire loads between blocks
xwx x vss cparasitic c=10f
xwd d vss cparasitic c=15f
xwi vso_int vss cparasitic c=10f
xwo vso vss cparasitic c=20f
xwr iref2 vss cparasitic c=15f
xwb1 ib_vti vss cparasitic c=10f
xwb2 ib_buf vss cparasitic c=10f
xwb3 ib_cmp vss cparasitic c=10f
xwdh done_h vss cparasitic c=10f
xwrs hold vss cparasitic c=15f
* rst runs to the ramp core's switches and to the buffer's hold
xwrt rst vss cparasitic c=15f
xwtm ib_rst vss cparasitic c=10f
xwok vok vss cparasitic c=10f
xwbs ib_sup vss cparasitic c=10f
.ends himslope_open

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 {vddl}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready fb fbg vddl vdd 0 himslope_open

* loop probe between the follower's source and the op-amp input
vprobe fbg fb dc 0 ac 0
iprobe 0 fbg dc 0 ac 0

.control
set num_threads=1
op
let error = abs(v(fb)-v(vref))
if error > 0.005
  echo "vti_loop: rref sits $&error V off vref, so the loop is not closed"
  quit 1
end

* tian: voltage injection, then current injection at the op-amp input
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 1g
set voltage_run = $curplot
let vv = v(fbg)
let iv = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let tloop = -1/(1-1/(2*({$voltage_run}.iv*v(fbg)-{$voltage_run}.vv*i(vprobe))+{$voltage_run}.vv+i(vprobe)))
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
