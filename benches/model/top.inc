* the analog top and its one instance, for every deck of the model bench that runs the whole circuit
.include @ROOT@/circuits/himslope.spice
xdut vref ibias en range vso ss_done ready vddl vdd 0 himslope
