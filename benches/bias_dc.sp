himslope bias bank: charge current against the x voltage, and the bias outputs
.include benches/ea_load.inc
.include benches/fixture.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* ibias from the bench source, the rest of the fixture left idle
xfix vref0 vref ibias vso done ready 0 0 vbench 0 fixture
vref0 vref0 0 0.6
rvso vso 0 1meg
rdone done 0 1meg
rready ready 0 1meg

* range as the up-shifter drives it
vrh rng_h 0 0
vrb rng_b 0 {vdd}

* x held by a source; the sinks into their amplifiers' diode voltage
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
* values are kept in variables, since each analysis starts a new plot
op
let value = v(vdd)
set vdd_v = $&value
* m7 carries all of iref with x at vdd - 0.37 V at the slow corner, and the sweep runs 0.12 V past it
let value = v(vdd) - 0.25
set x_top = $&value
let value = i(vx) * 1e9
set ich_r0 = $&value
let value = -i(vbuf) * 1e6
set sink = $&value
let value = -i(vok) * 1e6
set sink_ok = $&value
let value = v(vb8)
set vb8 = $&value

alter vrh dc = $vdd_v
alter vrb dc = 0
op
let value = i(vx) * 1e9
set ich_r1 = $&value

* flatness of ich at range 0 over the swing of x
alter vrh dc = 0
alter vrb dc = $vdd_v
dc vx 0 $x_top 0.01
let ich = i(vx)
let spread = (vecmax(ich) - vecmin(ich)) / ($ich_r0 * 1e-9) * 100
let ratio = $ich_r0 / $ich_r1
echo "ich_r0_na = $ich_r0"
echo "ich_r1_na = $ich_r1"
echo "ich_ratio = $&ratio"
echo "ich_spread_pct = $&spread"
echo "sink_ua = $sink"
echo "sink_ok_ua = $sink_ok"
echo "vb8_v = $vb8"
.endc
.end
