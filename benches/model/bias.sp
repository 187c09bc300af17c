himslope model bench: charge current of the bias bank at both ranges
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ea_load.inc
.include @ROOT@/benches/fixture.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* ibias from the bench source, the rest of the fixture idle
xfix vref0 vref ibias vso ss_done 0 0 0 vbench 0 fixture
vref0 vref0 0 0.6
rvso vso 0 1meg
rdone ss_done 0 1meg

vrh rng_h 0 0
vrb rng_b 0 {vdd}

* x held mid-ramp; the sinks into their amplifiers' diode voltage, as in bias_dc
vx ich 0 1.2
vs1 vdd ib_vti_top 0
xl1 ib_vti ib_vti ib_vti_top vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vbuf ib_buf 0 2.4
vcmp ib_cmp 0 2.4
vok ib_iok 0 3.0
vrst ib_rst 0 1.5
vsupb ib_sup 0 2.5

xbias ibias rng_h rng_b ich ib_vti ib_buf ib_cmp ib_iok ib_rst ib_sup vb8 vdd 0 bias

.control
set num_threads=1
op
let value = i(vx) * 1e9
set ich_r0 = $&value
let value = v(vdd)
set vdd_v = $&value

* headroom: x swept up to vdd at range 0, where the charge source runs out
dc vx 0 $vdd_v 0.01
let ich = i(vx)
let half = 0.5 * $ich_r0 * 1e-9
let x_half = -1
meas dc x_half when ich=$&half fall=1
if x_half < 0
  echo "bias: the charge current never falls to half, no headroom found"
  quit 1
end
let value = $vdd_v - x_half
set headroom = $&value

alter vrh dc = $vdd_v
alter vrb dc = 0
op
let value = i(vx) * 1e9
set ich_r1 = $&value
echo "ich_r0_na = $ich_r0"
echo "ich_r1_na = $ich_r1"
echo "headroom_v = $headroom"
.endc
.end
