himslope done and ready edges: en low from the settled state, then a ramp at range 0
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

* no sequencer here: the down-shifters' own edges are judged, with en driving the analog top

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 pwl(0 {vddl} 5u {vddl} 5.01u 0 25u 0 25.01u {vddl})
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready vddl vdd 0 himslope

* tighter truncation error: with the default, runs at some corners and crossings stopped with
* 'timestep too small' at the comparator's trip or the EN latch's flip
.option trtol=1

.control
set num_threads=1
* the operating point with en high is the settled state, with done and ready high
save v(done) v(ready) v(vso) v(vddl)
tran 1u 1.3m 0 2u
let logic = v(vddl)[0]
let half = logic/2

* done falls with en and rises at the end of the ramp
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(done)=half fall=1
meas tran t_rise when v(done)=half rise=1 from=25u
if t_fall < 0 | t_rise < 0
  echo "done_edges: done has no falling and rising edge"
  quit 1
end
let done_max = -1
let done_min = 1e3
meas tran done_max max v(done)
meas tran done_min min v(done)
if done_max < 0 | done_min > 1e2
  echo "done_edges: the extremes of done were not measured"
  quit 1
end
let over = 1e3 * (done_max - logic)
let under = -1e3 * done_min
let excursion = 0
if over > excursion
  let excursion = over
end
if under > excursion
  let excursion = under
end
echo "ss_done_over_mv = $&over"
echo "ss_done_under_mv = $&under"
echo "ss_done_excursion_mv = $&excursion"

* ready falls with en and rises at the end of the reset hold
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(ready)=half fall=1
meas tran t_rise when v(ready)=half rise=1 from=25u
if t_fall < 0 | t_rise < 0
  echo "done_edges: ready has no falling and rising edge"
  quit 1
end
let ready_max = -1
let ready_min = 1e3
meas tran ready_max max v(ready)
meas tran ready_min min v(ready)
if ready_max < 0 | ready_min > 1e2
  echo "done_edges: the extremes of ready were not measured"
  quit 1
end
let over = 1e3 * (ready_max - logic)
let under = -1e3 * ready_min
let excursion = 0
if over > excursion
  let excursion = over
end
if under > excursion
  let excursion = under
end
let hold_us = 1e6 * (t_rise - 25.005e-6)
echo "ready_over_mv = $&over"
echo "ready_under_mv = $&under"
echo "ready_excursion_mv = $&excursion"
echo "ready_hold_us = $&hold_us"
.endc
.end
