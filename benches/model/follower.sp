himslope model bench: follower of the ramp core, vso_int against a forced x
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

vx x 0 0
vrst rst 0 0

* reference current, first 1 uA to find r1 with m7 well past its handoff, then scaled to the
* whole circuit's settled vso_int
iiref vbench d dc 1u

bib8 vbench vb8 i = 600n * (1 - exp(-max(v(vbench, vb8), 0) / 0.1))
rib8 vbench vb8 100meg
xd8a vb8 vb8 s8a 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8b s8a vb8 s8b 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8c s8b vb8 s8c 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8d s8c vb8 s8d 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8e s8d vb8 s8e 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8f s8e vb8 s8f 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8g s8f vb8 s8g 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8h s8g vb8 0 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

biload vbench tail i = 1u * (1 - exp(-max(v(vbench, tail), 0) / 0.1))
xload nload vso_int tail vbench sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnload nload nload 0 0 sg13_hv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xcore x d vb8 rst vso_int vdd 0 ramp

.control
set num_threads=1
op
let value = v(vdd) - 0.2
alter vx dc = $&value
op
let r1 = v(vso_int) / 1u
let iref = @VINT@ / r1
let value = r1 / 1k
echo "r1_kohm = $&value"
let value = iref * 1e9
echo "iref_na = $&value"
alter iiref dc = $&iref
let top = v(vdd) - 0.2
dc vx 0 $&top 2m
write follower.raw v(x) v(vso_int)
.endc
.end
