ramp core leakage at x with the core released and no charge current

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* x swept over the ramp, from below vgs5 to the top of the charge source's range
vx x 0 0

biref vbench d i = 5u * (1 - exp(-max(v(vbench, d), 0) / 0.1))
riref vbench d 100meg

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

vrst rst 0 0

biload vbench tail i = 1u * (1 - exp(-max(v(vbench, tail), 0) / 0.1))
xload nload vso_int tail vbench sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnload nload nload 0 0 sg13_hv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xdut x d vb8 rst vso_int vdd 0 ramp

.control
set num_threads=1
* the sweep's end comes from the supply of this corner, kept in a variable across analyses
op
let value = v(vdd) - 0.55
set top = $&value
dc vx 0.2 $top 0.05
let leak = -i(vx)
let worst = vecmax(leak)
let least = vecmin(leak)
* cold leakage is down at the level of the solver's gmin and can read slightly negative,
* while a nanoamp out of x would be a wiring fault
if least < -1n
  echo "ramp_leak: x sources $&least A at some point of the sweep, so it is no leakage"
  quit 1
end
let leak_pa = worst * 1e12
let pct_r0 = 100 * worst / 200n
let pct_r1 = 100 * worst / 50n
echo "leak_x_pa = $&leak_pa"
echo "leak_x_pct_r0 = $&pct_r0"
echo "leak_x_pct_r1 = $&pct_r1"
.endc
.end
