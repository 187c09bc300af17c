himslope ss_done comparator on slow ramps
.include ea_load.inc

* supply, one ammeter per block
vdd vdd 0 {vdd}
vddbuf vdd vdd_buf 0
vddcmp vdd vdd_cmp 0

* 1 ua bias sinks
ibias vdd nb 1u
rbias vdd nb 100meg
cbias nb 0 1p
xnb nb nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbuf ibbuf nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncmp ibcmp nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* iref from the v-to-i converter, so vth follows the resistor corner as in the circuit
xnvti ibvti nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnok ibok nb 0 0 sg13_hv_nmos w=1.6u l=8u as=0.54p ad=0.54p ps=3.88u pd=3.88u
vref0 vref0 0 0.6
rvref vref0 vref 5k
cvref vref 0 1p
xvti vref ibvti d ref ibok rok vti_fb vti_fb vdd 0 vti
rd d 0 360k

* ramp node: clean 1 ms rise and fall, a 4 ms rise carrying a 1 mv
* ripple that reverses the input near the trip, then en low at 6.4 ms
vramp ramp 0 pwl(0 0 0.1m 0 1.1m 1.2 1.2m 1.2 2.2m 0 2.3m 0 6.3m 1.2 6.4m 1.2 6.401m 0)
vripple src ramp sin(0 1m 100k 2.3m)
rin src inp 240k
cin inp 0 1p

* buffer, its load and the comparator
xbuf inp vso vso ibbuf 0 0 vdd_buf 0 buf
cload vso 0 1p
xea vso vdd 0 ea_load
xcmp vso ref ibcmp done vdd_cmp 0 cmp
cdone done 0 5f

.tran 0.2u 6.45m 0 0.5u

.control
set num_threads=1
run
let half = {vdd}/2

* trips
let vth = -1
let t_rise = -1
let t_fall = -1
let trip_rise = -1
let trip_fall = -1
meas tran vth find v(ref) at=0.5m
meas tran t_rise when v(done)=half rise=1 from=0.1m to=1.2m
meas tran t_fall when v(done)=half fall=1 from=1.2m to=2.3m
if t_rise > 0
  meas tran trip_rise find v(vso) at=$&t_rise
end
if t_fall > 0
  meas tran trip_fall find v(vso) at=$&t_fall
end
if trip_rise > 0
  echo "trip_rise_v = $&trip_rise"
  let error = 1000*(trip_rise-vth)
  echo "trip_error_mv = $&error"
else
  echo "trip_rise_v = failed"
end
if trip_fall > 0
  echo "trip_fall_v = $&trip_fall"
else
  echo "trip_fall_v = failed"
end
if trip_rise > 0 & trip_fall > 0
  let hysteresis = 1000*(trip_rise-trip_fall)
  echo "hyst_mv = $&hysteresis"
else
  echo "hyst_mv = failed"
end

* edges per ramp, from every simulated point
let high = v(done) gt half
let points = length(high)
let step = high[1,points-1]-high[0,points-2]
let later = time[1,points-1]
let up = step gt 0.5
let down = step lt -0.5
let first = (later gt 0.1m)*(later lt 1.2m)
let second = (later gt 1.2m)*(later lt 2.3m)
let third = (later gt 2.3m)*(later lt 6.4m)
let edges_rise_1ms = length(up)*mean((up+down)*first)
let edges_fall_1ms = length(up)*mean((up+down)*second)
let edges_rise_4ms = length(up)*mean((up+down)*third)
echo "edges_rise_1ms = $&edges_rise_1ms"
echo "edges_fall_1ms = $&edges_fall_1ms"
echo "edges_rise_4ms = $&edges_rise_4ms"
let start_high = high[0]
echo "done_high_at_start = $&start_high"

* en low: fall to 50 mv, slew and low level
let t_upper = -1
let t_lower = -1
let t_off = -1
let vso_low = -1
meas tran t_upper when v(vso)=1.0 fall=1 from=6.4m
meas tran t_lower when v(vso)=0.2 fall=1 from=6.4m
meas tran t_off when v(vso)=0.05 fall=1 from=6.4m
meas tran vso_low avg v(vso) from=6.44m to=6.45m
if t_off > 0
  let fall = 1e6*(t_off-6.4m)
  echo "fall_us = $&fall"
else
  echo "fall_us = failed"
end
if t_lower > 0 & t_upper > 0
  let slew = 0.8e-6/(t_lower-t_upper)
  echo "slew_v_per_us = $&slew"
else
  echo "slew_v_per_us = failed"
end
if vso_low > -1
  let low = 1000*vso_low
  echo "vso_low_mv = $&low"
else
  echo "vso_low_mv = failed"
end

* supply currents: inp at zero, and held at 1.2 v
let idd_buf_zero = 0
let idd_cmp_zero = 0
let idd_buf_high = 0
let idd_cmp_high = 0
meas tran idd_buf_zero avg i(vddbuf) from=0.05m to=0.1m
meas tran idd_cmp_zero avg i(vddcmp) from=0.05m to=0.1m
meas tran idd_buf_high avg i(vddbuf) from=1.15m to=1.2m
meas tran idd_cmp_high avg i(vddcmp) from=1.15m to=1.2m
if idd_buf_zero > 0 & idd_cmp_zero > 0 & idd_buf_high > 0 & idd_cmp_high > 0
  let buf_zero = 1e6*idd_buf_zero
  let cmp_zero = 1e6*idd_cmp_zero
  let buf_high = 1e6*idd_buf_high
  let cmp_high = 1e6*idd_cmp_high
  echo "idd_buf_zero_ua = $&buf_zero"
  echo "idd_cmp_zero_ua = $&cmp_zero"
  echo "idd_buf_ua = $&buf_high"
  echo "idd_cmp_ua = $&cmp_high"
else
  echo "idd_buf_ua = failed"
  echo "idd_cmp_ua = failed"
end
.endc
.end
