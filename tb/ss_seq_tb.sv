`timescale 1ns/1ps

module ss_seq_tb;

    localparam real HALF_PERIOD_NS = 5000.0;
    localparam real HOLD_NS = 13500.0;
    localparam real RAMP_R0_NS = 1.0e6;
    localparam real RAMP_R1_NS = 4.0e6;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    logic range_sel = 1'b0;
    logic vdd_up = 1'b1;
    logic cmp_forced = 1'b0;
    logic cmp_force_value = 1'b0;
    logic ready_forced = 1'b0;
    logic ready_force_value = 1'b0;
    logic cmp;
    logic ready;
    logic ramp_en;
    logic ramp_range;
    logic ss_done;

    int    failures = 0;
    int    case_failures = 0;
    int    cases = 0;
    string case_name = "power-up";
    bit    reset_seen = 1'b0;

    ss_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .range_sel(range_sel),
        .cmp(cmp),
        .ready(ready),
        .ramp_en(ramp_en),
        .ramp_range(ramp_range),
        .ss_done(ss_done)
    );

    core_model #(
        .HOLD_NS(HOLD_NS),
        .RAMP_R0_NS(RAMP_R0_NS),
        .RAMP_R1_NS(RAMP_R1_NS)
    ) core (
        .ramp_en(ramp_en),
        .ramp_range(ramp_range),
        .vdd_up(vdd_up),
        .cmp_forced(cmp_forced),
        .cmp_force_value(cmp_force_value),
        .ready_forced(ready_forced),
        .ready_force_value(ready_force_value),
        .ready(ready),
        .cmp(cmp)
    );

    // 100 kHz, rising edges at 8.3 us + k x 10 us
    initial begin
        #3300;
        forever begin
            #(HALF_PERIOD_NS);
            if (clock_running)
                clk = ~clk;
        end
    end

    // bookkeeping

    function automatic void fail(string what);
        failures++;
        case_failures++;
        $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
    endfunction

    task automatic begin_case(string name);
        case_name = name;
        case_failures = 0;
        core.range_moves = 0;
    endtask

    task automatic end_case();
        if (core.range_moves != 0)
            fail($sformatf("ramp_range moved %0d times while the core ran", core.range_moves));
        cases++;
        if (case_failures == 0)
            $display("case %-24s pass", case_name);
        else
            $display("case %-24s %0d failures", case_name, case_failures);
    endtask

    task automatic expect_outputs(logic want_en, logic want_range, logic want_done, string where);
        if (ramp_en !== want_en)
            fail($sformatf("%s: ramp_en %b, expected %b", where, ramp_en, want_en));
        if (ramp_range !== want_range)
            fail($sformatf("%s: ramp_range %b, expected %b", where, ramp_range, want_range));
        if (ss_done !== want_done)
            fail($sformatf("%s: ss_done %b, expected %b", where, ss_done, want_done));
    endtask

    // monitors

    always @(ramp_en or ramp_range or ss_done)
        if (reset_seen && (^{ramp_en, ramp_range, ss_done}) === 1'bx)
            fail($sformatf("unknown output: ramp_en %b, ramp_range %b, ss_done %b",
                           ramp_en, ramp_range, ss_done));

    always @(posedge ss_done)
        if (reset_seen && (ramp_en !== 1'b1 || core.released !== 1'b1))
            fail("ss_done rose while the core was not running");

    // waits

    task automatic wait_us(real delay_us);
        #(delay_us * 1000.0);
    endtask

    task automatic after_edges(int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // away from the rising edge, where the asynchronous inputs change
    task automatic mid_cycle(real offset_us);
        @(negedge clk);
        wait_us(offset_us);
    endtask

    task automatic wait_ready(real timeout_us);
        real start_ns = $realtime;
        while (ready !== 1'b1 && $realtime - start_ns < timeout_us * 1000.0)
            #100;
        if (ready !== 1'b1)
            fail($sformatf("core not released within %0.1f us", timeout_us));
    endtask

    task automatic wait_cmp(real timeout_us);
        real start_ns = $realtime;
        while (cmp !== 1'b1 && $realtime - start_ns < timeout_us * 1000.0)
            #100;
        if (cmp !== 1'b1)
            fail($sformatf("cmp not high within %0.1f us", timeout_us));
    endtask

    // ramp steps

    // EN rises mid-cycle, and ramp_en must follow on the second edge
    task automatic start_ramp(logic range_value);
        real enabled_ns;
        range_sel = range_value;
        mid_cycle(1.7);
        en = 1'b1;
        #1;
        expect_outputs(1'b0, range_value, 1'b0, "EN high");
        after_edges(1);
        expect_outputs(1'b0, range_value, 1'b0, "first edge after EN");
        after_edges(1);
        expect_outputs(1'b1, range_value, 1'b0, "second edge after EN");
        enabled_ns = $realtime;
        wait_ready(20.0);
        if ($realtime - enabled_ns < HOLD_NS - 100.0)
            fail("core released before its hold ended");
        expect_outputs(1'b1, range_value, 1'b0, "core released");
    endtask

    // cmp at 95% of the ramp, then ss_done after four clocks of cmp high
    task automatic finish_ramp(logic range_value, real ramp_left_ns);
        real start_ns = $realtime;
        real ramp_ns = range_value ? RAMP_R1_NS : RAMP_R0_NS;
        wait_cmp(ramp_left_ns * 1.1e-3 + 10.0);
        if ($realtime - start_ns < 0.9 * ramp_left_ns)
            fail($sformatf("cmp after %0.1f us, ramp of %0.0f us expected",
                           ($realtime - start_ns) / 1000.0, ramp_ns / 1000.0));
        expect_outputs(1'b1, range_value, 1'b0, "cmp rises");
        wait_us(49.0);
        expect_outputs(1'b1, range_value, 1'b0, "cmp high for 49 us");
        wait_us(12.0);
        expect_outputs(1'b1, range_value, 1'b1, "cmp high for 61 us");
    endtask

    task automatic full_ramp(logic range_value);
        start_ramp(range_value);
        finish_ramp(range_value, 0.95 * (range_value ? RAMP_R1_NS : RAMP_R0_NS));
    endtask

    task automatic stop_ramp();
        mid_cycle(2.3);
        en = 1'b0;
        #1;
        expect_outputs(1'b0, range_sel, 1'b0, "EN low");
    endtask

    // cases

    // flops start unknown, and RST_N alone must clear every output with and without CLK
    task automatic case_reset();
        begin_case("reset");
        range_sel = 1'b1;
        wait_us(20.0);
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        expect_outputs(1'b0, 1'b1, 1'b0, "RST_N low from power-up");
        after_edges(3);
        expect_outputs(1'b0, 1'b1, 1'b0, "RST_N low, three edges");

        mid_cycle(0.9);
        rst_n = 1'b1;
        after_edges(1);
        expect_outputs(1'b0, 1'b1, 1'b0, "first edge after RST_N");
        after_edges(1);
        expect_outputs(1'b1, 1'b1, 1'b0, "second edge after RST_N");
        wait_ready(20.0);
        wait_us(300.0);

        mid_cycle(1.0);
        clock_running = 1'b0;
        wait_us(7.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b1, 1'b0, "RST_N low, CLK stopped");
        wait_us(40.0);
        rst_n = 1'b1;
        wait_us(40.0);
        expect_outputs(1'b0, 1'b1, 1'b0, "RST_N high, CLK stopped");
        clock_running = 1'b1;
        after_edges(2);
        expect_outputs(1'b1, 1'b1, 1'b0, "CLK back, second edge");
        wait_ready(20.0);
        finish_ramp(1'b1, 0.95 * RAMP_R1_NS);

        mid_cycle(3.1);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b1, 1'b0, "RST_N low after the ramp");
        wait_us(25.0);
        rst_n = 1'b1;
        en = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b1, 1'b0, "RST_N high, EN low");
        end_case();
    endtask

    task automatic case_fresh_start(logic range_value);
        begin_case($sformatf("fresh_start_r%0d", range_value));
        full_ramp(range_value);
        wait_us(200.0);
        expect_outputs(1'b1, range_value, 1'b1, "settled");
        stop_ramp();
        wait_us(30.0);
        end_case();
    endtask

    task automatic en_pulse(real width_ns, real phase_us);
        mid_cycle(phase_us);
        en = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, $sformatf("EN low for %0.0f ns", width_ns));
        #(width_ns - 1.0);
        en = 1'b1;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "EN back high");
        if (ready !== 1'b0)
            fail("core still released after EN low");
        after_edges(1);
        expect_outputs(1'b0, 1'b0, 1'b0, "first edge after the pulse");
        after_edges(1);
        expect_outputs(1'b1, 1'b0, 1'b0, "second edge after the pulse");
        wait_ready(20.0);
    endtask

    // EN low for less and more than a clock, from the settled state and mid-ramp
    task automatic case_en_pulses();
        real widths_ns[5] = '{50.0, 200.0, 3000.0, 15000.0, 40000.0};
        begin_case("en_low_pulses");
        full_ramp(1'b0);
        foreach (widths_ns[index]) begin
            en_pulse(widths_ns[index], 0.4 + index * 0.6);
            wait_us(400.0);
            expect_outputs(1'b1, 1'b0, 1'b0, "mid-ramp");
            en_pulse(widths_ns[index], 4.3 - index * 0.7);
            finish_ramp(1'b0, 0.95 * RAMP_R0_NS);
            wait_us(100.0);
        end
        stop_ramp();
        end_case();
    endtask

    // with CLK stopped, EN low still clears the ramp and ss_done
    task automatic case_en_clock_stopped();
        begin_case("en_low_clock_stopped");
        full_ramp(1'b0);
        mid_cycle(1.3);
        clock_running = 1'b0;
        wait_us(25.0);
        en = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "EN low, settled, CLK stopped");
        if (ready !== 1'b0)
            fail("core still released after EN low with CLK stopped");
        wait_us(30.0);
        en = 1'b1;
        wait_us(60.0);
        expect_outputs(1'b0, 1'b0, 1'b0, "EN high, CLK stopped");
        clock_running = 1'b1;
        after_edges(2);
        expect_outputs(1'b1, 1'b0, 1'b0, "CLK back, second edge");
        wait_ready(20.0);
        wait_us(500.0);

        mid_cycle(4.1);
        clock_running = 1'b0;
        wait_us(3.3);
        en = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "EN low mid-ramp, CLK stopped");
        wait_us(8.0);
        en = 1'b1;
        wait_us(2.0);
        clock_running = 1'b1;
        after_edges(2);
        expect_outputs(1'b1, 1'b0, 1'b0, "CLK back, second edge");
        wait_ready(20.0);
        finish_ramp(1'b0, 0.95 * RAMP_R0_NS);
        stop_ramp();
        end_case();
    endtask

    // RANGE follows at once while EN is low and is held from the release on
    task automatic case_range_change();
        begin_case("range_mid_ramp");
        range_sel = 1'b1;
        #1;
        expect_outputs(1'b0, 1'b1, 1'b0, "RANGE high, EN low");
        range_sel = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "RANGE low, EN low");

        mid_cycle(1.1);
        en = 1'b1;
        after_edges(2);
        expect_outputs(1'b1, 1'b0, 1'b0, "released at RANGE low");
        wait_us(4.0);
        range_sel = 1'b1;
        after_edges(1);
        expect_outputs(1'b1, 1'b0, 1'b0, "RANGE high during the core's hold");
        range_sel = 1'b0;
        wait_ready(20.0);
        wait_us(300.0);
        range_sel = 1'b1;
        after_edges(3);
        expect_outputs(1'b1, 1'b0, 1'b0, "RANGE high mid-ramp");
        finish_ramp(1'b0, 0.65 * RAMP_R0_NS);
        expect_outputs(1'b1, 1'b0, 1'b1, "settled at RANGE low");

        stop_ramp();
        expect_outputs(1'b0, 1'b1, 1'b0, "EN low after the ramp");
        wait_us(20.0);
        full_ramp(1'b1);
        mid_cycle(0.7);
        range_sel = 1'b0;
        after_edges(2);
        expect_outputs(1'b1, 1'b1, 1'b1, "RANGE low after the ramp");
        stop_ramp();
        end_case();
    endtask

    // cmp high for three clocks, then glitches, then four clocks
    task automatic case_done_filter();
        begin_case("done_filter");
        cmp_forced = 1'b1;
        cmp_force_value = 1'b0;
        start_ramp(1'b0);
        after_edges(4);

        @(posedge clk);
        wait_us(0.5);
        cmp_force_value = 1'b1;
        wait_us(30.0);
        cmp_force_value = 1'b0;
        wait_us(100.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "cmp high for three clocks");

        mid_cycle(4.0);
        cmp_force_value = 1'b1;
        wait_us(2.0);
        cmp_force_value = 1'b0;
        mid_cycle(4.0);
        cmp_force_value = 1'b1;
        wait_us(12.0);
        cmp_force_value = 1'b0;
        wait_us(100.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "cmp glitches of 2 us and 12 us");

        @(posedge clk);
        wait_us(0.5);
        cmp_force_value = 1'b1;
        wait_us(40.0);
        cmp_force_value = 1'b0;
        wait_us(30.0);
        expect_outputs(1'b1, 1'b0, 1'b1, "cmp high for four clocks");
        wait_us(100.0);
        expect_outputs(1'b1, 1'b0, 1'b1, "ss_done held after cmp falls");
        cmp_forced = 1'b0;
        stop_ramp();
        wait_us(20.0);

        // glitches on the comparator of a running ramp
        start_ramp(1'b0);
        wait_us(300.0);
        cmp_forced = 1'b1;
        cmp_force_value = 1'b1;
        wait_us(2.0);
        cmp_forced = 1'b0;
        wait_us(200.0);
        cmp_forced = 1'b1;
        wait_us(25.0);
        cmp_forced = 1'b0;
        wait_us(80.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "cmp glitches mid-ramp");
        finish_ramp(1'b0, 0.95 * RAMP_R0_NS - 610.0e3);
        stop_ramp();
        end_case();
    endtask

    // cmp high from the release, as at power-up, must first be seen low
    task automatic case_done_arming();
        begin_case("done_arming");
        cmp_forced = 1'b1;
        cmp_force_value = 1'b1;
        start_ramp(1'b0);
        wait_us(100.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "cmp high from the release, 100 us");
        wait_us(300.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "cmp high from the release, 400 us");

        mid_cycle(2.0);
        cmp_force_value = 1'b0;
        wait_us(25.0);
        cmp_force_value = 1'b1;
        wait_us(35.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "cmp seen low, high for 35 us");
        wait_us(30.0);
        expect_outputs(1'b1, 1'b0, 1'b1, "cmp seen low, high for 65 us");
        cmp_forced = 1'b0;
        stop_ramp();
        end_case();
    endtask

    // a VDD dip with the logic up clears ss_done and its arming and takes RANGE again
    task automatic case_core_restart();
        begin_case("core_restart");
        full_ramp(1'b0);
        range_sel = 1'b1;
        after_edges(2);
        expect_outputs(1'b1, 1'b0, 1'b1, "RANGE high after the ramp");

        mid_cycle(3.7);
        vdd_up = 1'b0;
        #1;
        if (ready !== 1'b0 || cmp !== 1'b0)
            fail("model kept ready or cmp high through the dip");
        wait_us(35.0);
        expect_outputs(1'b1, 1'b1, 1'b0, "VDD dip, 35 us");
        wait_us(65.0);
        vdd_up = 1'b1;
        wait_ready(20.0);
        expect_outputs(1'b1, 1'b1, 1'b0, "core released again");
        wait_us(500.0);
        range_sel = 1'b0;
        after_edges(3);
        expect_outputs(1'b1, 1'b1, 1'b0, "RANGE low mid-ramp after the restart");
        finish_ramp(1'b1, 0.95 * RAMP_R1_NS - 530.0e3);

        // dip from the settled state with cmp glitching high as VDD falls, then one mid-ramp
        mid_cycle(1.9);
        vdd_up = 1'b0;
        cmp_forced = 1'b1;
        cmp_force_value = 1'b1;
        wait_us(1.0);
        cmp_forced = 1'b0;
        wait_us(40.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "second dip, RANGE low");
        vdd_up = 1'b1;
        wait_ready(20.0);
        wait_us(200.0);
        vdd_up = 1'b0;
        wait_us(15.0);
        vdd_up = 1'b1;
        wait_ready(20.0);
        finish_ramp(1'b0, 0.95 * RAMP_R0_NS);
        stop_ramp();
        end_case();
    endtask

    // a restart made by the core with CLK stopped clears ss_done at once, and RANGE
    // is taken again at the new release
    task automatic case_restart_clock_stopped();
        begin_case("restart_clock_stopped");
        full_ramp(1'b0);
        range_sel = 1'b1;
        after_edges(2);
        expect_outputs(1'b1, 1'b0, 1'b1, "RANGE high after the ramp");

        mid_cycle(2.9);
        clock_running = 1'b0;
        wait_us(3.0);
        vdd_up = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b1, 1'b0, "core reset, CLK stopped");
        wait_us(1.0);
        vdd_up = 1'b1;
        wait_ready(20.0);
        expect_outputs(1'b1, 1'b1, 1'b0, "core released again, CLK stopped");
        wait_us(40.0);
        expect_outputs(1'b1, 1'b1, 1'b0, "CLK stopped, 40 us into the ramp");
        clock_running = 1'b1;
        after_edges(3);
        range_sel = 1'b0;
        after_edges(2);
        expect_outputs(1'b1, 1'b1, 1'b0, "RANGE low mid-ramp, CLK back");
        finish_ramp(1'b1, 0.95 * RAMP_R1_NS - 100.0e3);

        // CLK stopped through the reset, back while the core still holds
        mid_cycle(0.6);
        clock_running = 1'b0;
        wait_us(11.0);
        vdd_up = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "second reset, CLK stopped");
        wait_us(30.0);
        vdd_up = 1'b1;
        wait_us(6.0);
        clock_running = 1'b1;
        wait_ready(20.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "core released, CLK back during the hold");
        finish_ramp(1'b0, 0.95 * RAMP_R0_NS);
        stop_ramp();
        end_case();
    endtask

    // one line forced low, ready (on_ready) or cmp; with CLK stopped the glitch starts at once
    task automatic line_glitch(bit on_ready, real width_ns, real phase_us, string where);
        if (clock_running)
            mid_cycle(phase_us);
        if (on_ready) begin
            ready_forced = 1'b1;
            ready_force_value = 1'b0;
        end else begin
            cmp_forced = 1'b1;
            cmp_force_value = 1'b0;
        end
        #(width_ns);
        if (on_ready)
            ready_forced = 1'b0;
        else
            cmp_forced = 1'b0;
        wait_us(30.0);
        expect_outputs(1'b1, 1'b0, 1'b1, where);
    endtask

    // one line low at a time never clears a finished ramp, nor takes RANGE again
    // shapes: 1 ns, 100 ns and 2 us between edges, 1 us across a rising edge and 25 us
    // across two, with CLK running and stopped, then the two lines low in turn
    task automatic case_done_glitches();
        begin_case("done_glitches");
        full_ramp(1'b0);
        range_sel = 1'b1;

        line_glitch(1'b1, 1.0, 1.0, "ready low for 1 ns");
        line_glitch(1'b1, 100.0, 1.0, "ready low for 100 ns");
        line_glitch(1'b1, 2000.0, 1.0, "ready low for 2 us");
        line_glitch(1'b1, 1000.0, 4.5, "ready low for 1 us across an edge");
        line_glitch(1'b1, 25000.0, 4.5, "ready low for 25 us across two edges");
        line_glitch(1'b0, 1.0, 1.0, "cmp low for 1 ns");
        line_glitch(1'b0, 2000.0, 1.0, "cmp low for 2 us");
        line_glitch(1'b0, 1000.0, 4.5, "cmp low for 1 us across an edge");
        line_glitch(1'b0, 25000.0, 4.5, "cmp low for 25 us across two edges");

        mid_cycle(1.0);
        clock_running = 1'b0;
        line_glitch(1'b1, 2000.0, 0.0, "ready low for 2 us, CLK stopped");
        line_glitch(1'b1, 25000.0, 0.0, "ready low for 25 us, CLK stopped");
        line_glitch(1'b0, 25000.0, 0.0, "cmp low for 25 us, CLK stopped");
        clock_running = 1'b1;

        // ready low for 2 us, cmp low for 2 us from 1 ns after it, and the reverse
        mid_cycle(4.0);
        ready_forced = 1'b1;
        ready_force_value = 1'b0;
        wait_us(2.0);
        ready_forced = 1'b0;
        #1;
        cmp_forced = 1'b1;
        cmp_force_value = 1'b0;
        wait_us(2.0);
        cmp_forced = 1'b0;
        #1;
        ready_forced = 1'b1;
        wait_us(2.0);
        ready_forced = 1'b0;
        wait_us(30.0);
        expect_outputs(1'b1, 1'b0, 1'b1, "ready and cmp low in turn");
        stop_ramp();
        wait_us(20.0);

        // a glitch on ready while cmp is counted must not hold SS_DONE back
        start_ramp(1'b0);
        wait_cmp(0.95e-3 * RAMP_R0_NS + 10.0);
        wait_us(22.0);
        ready_forced = 1'b1;
        ready_force_value = 1'b0;
        wait_us(12.0);
        ready_forced = 1'b0;
        wait_us(15.0);
        expect_outputs(1'b1, 1'b0, 1'b0, "ready low for 12 us while cmp is counted, 49 us");
        wait_us(12.0);
        expect_outputs(1'b1, 1'b0, 1'b1, "ready low for 12 us while cmp is counted, 61 us");
        stop_ramp();
        end_case();
    endtask

    // sequence

    initial begin
        case_reset();
        case_fresh_start(1'b0);
        case_fresh_start(1'b1);
        case_en_pulses();
        case_en_clock_stopped();
        case_range_change();
        case_done_filter();
        case_done_arming();
        case_core_restart();
        case_restart_clock_stopped();
        case_done_glitches();
        $display("summary: %0d cases, %0d failures", cases, failures);
        $finish;
    end

    initial begin
        #100_000_000;
        fail("time-out");
        $display("summary: %0d cases, %0d failures", cases, failures);
        $finish;
    end

endmodule
