himslope output noise after the ramp, by device
.include benches/ea_load.inc
.include benches/fixture.inc
.include circuits/himslope.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 dc 0.6 ac 1
ven en0 0 {vddl}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
xdut vref ibias en range vso done ready vddl vdd 0 himslope

.control
set num_threads=1
op
if v(xdut.x) < 1.8
  echo "noise_contrib: x is not at the top of its range, so this is no settled state"
  quit 1
end

* one summary point: every device's density and its integral over the band
noise v(vso) vref0 dec 20 10 100k 1
setplot noise2
print all > noise_totals.txt
let total_uv = onoise_total * 1e6
echo "vn_uvrms = $&total_uv"
setplot noise1
write noise_spectra.raw onoise_spectrum onoise_n.xdut.xvti.xma.nsg13_hv_pmos onoise_n.xdut.xvti.xmb1.nsg13_hv_pmos onoise_n.xdut.xvti.xmi1.nsg13_hv_pmos onoise_n.xdut.xvti.xmi2.nsg13_hv_pmos onoise_n.xdut.xbuf.xm1.nsg13_hv_pmos onoise_n.xdut.xbuf.xm2.nsg13_hv_pmos
.endc
.end
