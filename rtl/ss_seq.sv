`timescale 1ns/1ps

module ss_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_sel,
    input  logic cmp,
    input  logic ready,
    output logic ramp_en,
    output logic ramp_range,
    output logic ss_done
);

    // EN low clears every flop without a clock, to stop the ramp even with CLK stopped
    logic clear_n;
    assign clear_n = rst_n & en;

    // core reset
    // only the core's reset drives ready and cmp low together, through separate gates and
    // drivers, so a glitch on one line alone cannot clear a finished ramp, with no clock or delay
    // the clear ends as ready rises, anywhere in the period. The flops it holds then see their
    // reset value at D, since ready is not yet seen, so a recovery miss does no harm
    // (ready_sync[0] excepted, which is a synchroniser stage)
    logic core_reset;
    logic filter_clear_n;
    assign core_reset     = ~ready & ~cmp;
    assign filter_clear_n = clear_n & ~core_reset;

    // release
    logic start;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            start   <= 1'b0;
            ramp_en <= 1'b0;
        end else begin
            start   <= 1'b1;
            ramp_en <= start;
        end
    end

    // synchronisers
    // cleared with the filter, so that a restart with CLK stopped leaves no stale ready behind
    logic [1:0] cmp_sync;
    logic [1:0] ready_sync;
    logic       cmp_seen;
    logic       ready_seen;

    always_ff @(posedge clk or negedge filter_clear_n) begin
        if (!filter_clear_n) begin
            cmp_sync   <= 2'b00;
            ready_sync <= 2'b00;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            ready_sync <= {ready_sync[0], ready};
        end
    end

    assign cmp_seen   = cmp_sync[1];
    assign ready_seen = ready_sync[1];

    // core state
    // ready is also low for about 13.5 us after every release. Only a core reset after ready
    // was seen high marks a restart made by the ramp core alone
    logic core_up;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            core_up <= 1'b0;
        else if (ramp_en && ready_seen)
            core_up <= 1'b1;
    end

    // range capture
    // range_locked falls at once with a restart made by the core, so ramp_range follows RANGE
    // until the clock sees the core released again and takes RANGE there
    // RANGE enters range_held without a synchroniser. It is a strap, static around a
    // release, and a marginal capture has nearly a full period to settle
    logic range_clear_n;
    logic range_locked;
    logic range_held;

    assign range_clear_n = clear_n & ~(core_up & core_reset);

    always_ff @(posedge clk or negedge range_clear_n) begin
        if (!range_clear_n)
            range_locked <= 1'b0;
        else if (start && (ready_seen || !core_up))
            range_locked <= 1'b1;
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            range_held <= 1'b0;
        else if (!range_locked)
            range_held <= range_sel;
    end

    assign ramp_range = range_locked ? range_held : range_sel;

    // ss_done filter
    // arming needs cmp seen low while the core runs. A comparator that sits high from
    // power-up then cannot flag a ramp that has not happened
    // ready seen low with cmp seen high is a glitch on ready, so the count goes on
    logic       armed;
    logic [1:0] high_count;

    always_ff @(posedge clk or negedge filter_clear_n) begin
        if (!filter_clear_n) begin
            armed      <= 1'b0;
            high_count <= 2'd0;
            ss_done    <= 1'b0;
        end else if (!ramp_en || (!ready_seen && !cmp_seen)) begin
            armed      <= 1'b0;
            high_count <= 2'd0;
        end else if (!cmp_seen) begin
            armed      <= 1'b1;
            high_count <= 2'd0;
        end else if (armed && !ss_done) begin
            if (high_count == 2'd3)
                ss_done <= 1'b1;
            else
                high_count <= high_count + 2'd1;
        end
    end

endmodule
