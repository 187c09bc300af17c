himslope supervisor alone, a fast vdd dip and short vdd spikes
.include circuits/sup.spice

* vdd falls in 5 us from the corner's value to 2.2 V at 20 us and returns at 45 us; then spikes
* to 2.4 V with 10 ns edges, 50 ns wide at 100 us and 100 ns wide at 150 us
vdd vdd 0 pwl(0 {vdd} 20u {vdd} 25u 2.2 45u 2.2 50u {vdd}
+ 100u {vdd} 100.01u 2.4 100.06u 2.4 100.07u {vdd}
+ 150u {vdd} 150.01u 2.4 150.11u 2.4 150.12u {vdd})
vddl vddl 0 {vddl}

* vref through its source impedance
vref0 vref0 0 0.6
rvref vref0 vref 5k
cvref vref 0 1p

* 0.2 uA sink as in sup_dc
biib vdd ibias i = 1u * (1 - exp(-max(v(vdd, ibias), 0) / 0.1))
rib vdd ibias 100meg
cib ibias 0 1p
xnd ibias ibias 0 0 sg13_hv_nmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xns ib ibias 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loads as in the top
rvso vso1 vso 10k
vvso vso1 0 1.2
cvso vso 0 1p
chold hold 0 20f
cvok vok 0 5f
xwok vok 0 cparasitic c=10f
xwrs hold 0 cparasitic c=15f
xwbs ib 0 cparasitic c=10f

xsup vref ib vso hold vok vddl vdd 0 sup

.control
set num_threads=1
tran 2n 200u 0 5n

* trip, from vdd passing the nominal falling threshold to vok through half of vdd
let t_vdd = -1
let t_ok = -1
meas tran t_vdd when v(vdd)=2.83 fall=1
let margin = v(vok) - 0.5 * v(vdd)
meas tran t_ok when margin=0 fall=1 from=20u to=60u
if t_vdd > 0 & t_ok > t_vdd
  let trip_us = (t_ok - t_vdd) * 1e6
  echo "trip_us = $&trip_us"
else
  echo "sup_dip: no trip in the dip"
  quit 1
end

* spikes, each counted when vok falls below half of vdd
meas tran low50 min margin from=99u to=140u
meas tran low100 min margin from=149u to=190u
let spike_trips = (low50 lt 0) + (low100 lt 0)
echo "spike_trips = $&spike_trips"
.endc
.end
