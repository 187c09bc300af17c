himslope model bench: closed-loop bandwidth of the vso buffer at mid-ramp, its transfer near ground,
* and its recovery from the ramp reset
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ea_load.inc

vdd vdd 0 {vdd}

* 1 ua bias sink, as in buf_loop
ibias vdd nb 1u
rbias vdd nb 100meg
cbias nb 0 1p
xnb nb nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbuf ibbuf nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

vin inp 0 dc 0.6 ac 1
xbuf inp vso vso ibbuf 0 0 vdd 0 buf
cload vso 0 1p
xea vso vdd 0 ea_load
cwo vso 0 20f

* a second buffer, released from the ramp reset at 20 us with its input where vso_int rests
* at the release, with its own 1 uA bias sink; in reset rst pulls its first stage up, and it
* leaves that state slowly
vin2 inp2 0 dc 0.5m
vrst rst0 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)
rrst rst0 rst 2k
cwr rst 0 15f
xnbuf2 ibbuf2 nb 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuf2 inp2 vso2 vso2 ibbuf2 0 rst vdd 0 buf
cload2 vso2 0 1p
xea2 vso2 vdd 0 ea_load
cwo2 vso2 0 20f

.control
set num_threads=1
ac dec 40 1k 100meg
let gain = db(v(vso))
let low = gain[0] - 3
let f3db = -1
meas ac f3db when gain=$&low fall=1
if f3db < 0
  echo "buffer: no -3 dB point up to 100 MHz"
  quit 1
end
echo "f3db_hz = $&f3db"
* the start of the ramp: the output stage's floor and the offset while m6 leaves triode
dc vin 0 40m 0.25m
write buffer_dc.raw v(inp) v(vso)
tran 0.1u 420u 0 0.5u
let trel = -1
meas tran vrel find v(vso2) at=400u
let level = 0.632 * vrel
meas tran t63 when v(vso2)=$&level rise=1 from=20.05u
let trel = t63 - 20.05u
if trel <= 0
  echo "buffer: no recovery from the reset"
  quit 1
end
echo "trel_s = $&trel"
echo "vrel_v = $&vrel"
.endc
.end
