himslope model bench: loop gain of the averaged buck at 3.3 V and full load
.include @ROOT@/benches/model/buck.inc

vref ref 0 1.2
venb enb 0 1

* voltage injection between the output and the divider, which loads it with 33 kOhm only
vinj sense out dc 0 ac 1
xbuck ref enb out sense il buck

* the steady state at full load, since the clamps allow a second operating point
.nodeset v(out)=3.3 v(il)=1 v(xbuck.comp)=0.75 v(xbuck.cz)=0.75

.control
set num_threads=1
op
let value = v(out)
echo "buck_vout_v = $&value"
ac dec 50 100 1meg
let loop = -v(out) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let fc = -1
meas ac fc when loop_db=0 fall=1
if fc < 0
  echo "buck_loop: no crossover"
  quit 1
end
let phase = -1e30
meas ac phase find loop_deg at=$&fc
let pm = 180 + phase
echo "buck_fc_hz = $&fc"
echo "buck_pm_deg = $&pm"
.endc
.end
