himslope model bench: capacitance of the ramp core's array, its own devices from the netlist
.include @HEADER@

vx x 0 dc 0 ac 1
@ARRAY@

.control
set num_threads=1
ac lin 1 1k 1k
let c_pf = imag(-i(vx)) / (2 * pi * 1k) * 1e12
echo "c_pf = $&c_pf"
.endc
.end
