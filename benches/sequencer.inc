* rtl/ss_seq.sv in d_cosim (Icarus) between the logic pins and the analog top; make logic compiles it
.subckt sequencer rst_n en range ss_done ramp_en ramp_range done ready vddl vss params: fclk=100k

* clk at fclk through 1 kOhm, with 3 ns edges at 100 kHz that lengthen as fclk falls
* a pulse source stops the solver at every edge and costs about 45 timepoints a period, ten times
* the ramp's own, so this source is smooth and has no breakpoints. The bridge then sees each clk
* edge at the first timepoint after it, up to one timestep late, so every deck keeps its maximum
* step at or under half a clock phase (2.5 us at 100 kHz, 3.57 us at 70 kHz).
bclk clk_source vss v = {vddl/2} * (1 + tanh(1e3 * sin(2 * pi * {fclk} * (time - 5u))))
rclk clk_source clk 1k

* pin capacitance
*cclk clk vss 100f
crst rst_n vss 100f
cen en vss 100f
crange range vss 100f
css ss_done vss 100f

* inputs, read at half the nominal vddl
* the thresholds do not follow vddl: below half of it every input reads low, and the decks
* tie rst_n to vddl where vddl ramps, so the logic stays in reset until vddl is there
ain [clk rst_n en range done ready] [clk_d rst_n_d en_d range_d cmp_d ready_d] threshold
.model threshold adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p

* delay and edges of sg13g2_dfrbp_1 into 0.1 pF, typical liberty (0.5 ns, 0.44 ns rise, 0.33 ns fall)
aseq [clk_d rst_n_d en_d range_d cmp_d ready_d] [ramp_en_d ramp_range_d ss_done_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ss_seq_cosim.vvp"] delay=0.5n
aout [ramp_en_d ramp_range_d ss_done_d] [ramp_en_l ramp_range_l ss_done_l] driver
.model driver dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.44n t_fall=0.33n

* outputs scaled to the vddl present, as a cell's output falls with its supply
bramp_en ramp_en_s vss v = v(ramp_en_l) * v(vddl, vss) / {vddl}
bramp_range ramp_range_s vss v = v(ramp_range_l) * v(vddl, vss) / {vddl}
bss_done ss_done_s vss v = v(ss_done_l) * v(vddl, vss) / {vddl}

* output resistance of the driving cell
rramp_en ramp_en_s ramp_en 100
rramp_range ramp_range_s ramp_range 100
rss_done ss_done_s ss_done 100
.ends sequencer
