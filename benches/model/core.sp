himslope model bench: ramp core alone, charged from the measured charge current
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* charge current as measured on the bias bank, with a source that runs out of headroom near vdd
bich vbench x i = @ICH@ * (1 - exp(-max(v(vbench, x), 0) / 0.1))
rich vbench x 10g
cwx x 0 10f

* reference current scaled so that vso_int settles where the whole circuit does
biref vbench d i = @IREF@ * (1 - exp(-max(v(vbench, d), 0) / 0.1))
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

* reset released at 20 us with a 50 ns edge
vrst rst0 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)
rrst rst0 rst 2k
cwr rst 0 15f

* vso_int as the buffer's input pair loads it
biload vbench tail i = 1u * (1 - exp(-max(v(vbench, tail), 0) / 0.1))
xload nload vso_int tail vbench sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnload nload nload 0 0 sg13_hv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cwv vso_int 0 10f

xcore x d vb8 rst vso_int vdd 0 ramp

.control
set num_threads=1
save v(x) v(vso_int)
tran 0.5u @TSTOP@ 0 @TMAX@
write @RAW@ v(x) v(vso_int)
.endc
.end
