ramp core alone at range 0: 200 nA of charge current and 5 uA of reference current from the bench

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* charge current from a cascoded source that runs out of headroom near vdd
* 10 GOhm is well below the output resistance that the bias bank's ich_spread row implies
bich vbench x i = 200n * (1 - exp(-max(v(vbench, x), 0) / 0.1))
rich vbench x 10g
cwx x 0 10f

* reference current from the v-to-i follower's mirror
biref vbench d i = 5u * (1 - exp(-max(v(vbench, d), 0) / 0.1))
riref vbench d 100meg
cwd d 0 15f

* m8 gate bias from a diode stack, as in the bias bank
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

* reset from the level shifter's vdd-level driver, released at 20 us with a 50 ns edge
vrst rst0 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)
rrst rst0 rst 2k
cwr rst 0 15f

* vso_int as the buffer's input pair loads it
biload vbench tail i = 1u * (1 - exp(-max(v(vbench, tail), 0) / 0.1))
xload nload vso_int tail vbench sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnload nload nload 0 0 sg13_hv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cwv vso_int 0 10f

xdut x d vb8 rst vso_int vdd 0 ramp

.control
set num_threads=1
save v(vso_int) v(x)
tran 1u 2.2m 0 2u
* sentinels that no measured value can take, so a failed measure stops the bench
let v_release = -1e3
let v_final = -1e3
let v_pp = -1
meas tran v_release find v(vso_int) at=20.05u
meas tran v_final avg v(vso_int) from=2.1m to=2.2m
meas tran v_pp pp v(vso_int) from=2.1m to=2.2m
if v_release < -1e2 | v_final < -1e2 | v_pp < 0
  echo "ramp_core: a measure of vso_int failed"
  quit 1
end
* r1 follows the resistor corner by about 9% here, because the bench's iref does not track it
if abs(v_final - 1.2) > 0.18
  echo "ramp_core: vso_int settles at $&v_final V, not the iref x r1 value"
  quit 1
end
if v_pp > 1m
  echo "ramp_core: vso_int moves by $&v_pp V at the end, so it has not settled"
  quit 1
end
let low = v_release + 0.1 * (v_final - v_release)
let high = v_release + 0.9 * (v_final - v_release)
let t10 = -1
let t90 = -1
meas tran t10 when v(vso_int)=$&low rise=1 from=20.05u
meas tran t90 when v(vso_int)=$&high rise=1 from=20.05u
if t10 < 0 or t90 < 0
  echo "ramp_core: vso_int does not cross its 10% and 90% levels"
  quit 1
end
let t1090 = (t90 - t10) * 1e3
let step = v_release * 1e3
echo "t1090_ms = $&t1090"
echo "v_final_v = $&v_final"
echo "v_release_mv = $&step"
.endc
.end
