himslope vso buffer loop gain
.include ea_load.inc

* supply
vdd vdd 0 {vdd}

* 1 ua bias sinks
ibias vdd nb 1u
rbias vdd nb 100meg
cbias nb 0 1p
xnb nb nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbuf ibbuf nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncmp ibcmp nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 5 ua iref, cascoded pmos mirror
iref pc 0 5u
rref pc 0 100meg
cref pc 0 1p
xpr1 pa pa vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr2 pc pc pa vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo1 po pa vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo2 ref pc po vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input, through the ramp node's own impedance
vin src 0 0.6
rin src inp 240k
cin inp 0 1p

* buffer with its feedback through the loop probe, and its load
xbuf inp vso fb ibbuf 0 0 vdd 0 buf
vloop vso fb dc 0 ac 0
iprobe 0 vso dc 0 ac 0
cload vso 0 1p
xea vso vdd 0 ea_load
xcmp vso ref ibcmp done vdd 0 cmp
cdone done 0 5f

.control
set num_threads=1
let pm_worst = 1e30
set worst = none

foreach millivolts 100 600 1200
  let level = $millivolts/1000
  alter vin dc = $&level
  op
  let error = abs(v(vso)-v(inp))
  if error > 0.01
    echo "op_at_{$millivolts}_mv = failed"
    quit 1
  end

  * tian: voltage injection, then current injection
  alter @vloop[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 1g
  set voltage_run = $curplot
  let vv = v(vso)
  let iv = i(vloop)
  alter @vloop[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  let tloop = -1/(1-1/(2*({$voltage_run}.iv*v(vso)-{$voltage_run}.vv*i(vloop))+{$voltage_run}.vv+i(vloop)))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  let ugf = -1
  let phu = -1e30
  meas ac ugf when tdb=0 fall=1
  if ugf > 0
    meas ac phu find tph at=$&ugf
  end
  if phu < -1e29
    echo "pm_at_{$millivolts}_mv = failed"
    quit 1
  end
  let pm = 180+phu
  echo "pm_at_{$millivolts}_mv = $&pm"
  if pm < pm_worst
    let pm_worst = pm
    set worst = $curplot
  end
end

* worst case: raw file and figures
setplot $worst
write buf_loop.raw frequency tloop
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
