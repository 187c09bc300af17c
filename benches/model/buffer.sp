himslope model bench: closed-loop bandwidth of the vso buffer at mid-ramp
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
xbuf inp vso vso ibbuf 0 vdd 0 buf
cload vso 0 1p
xea vso vdd 0 ea_load
cwo vso 0 20f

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
.endc
.end
