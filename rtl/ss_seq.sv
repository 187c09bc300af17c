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

    // synchronisers
    logic       start;
    logic [1:0] cmp_sync;
    logic [1:0] ready_sync;
    logic       cmp_seen;
    logic       ready_seen;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            start      <= 1'b0;
            ramp_en    <= 1'b0;
            cmp_sync   <= 2'b00;
            ready_sync <= 2'b00;
        end else begin
            start      <= 1'b1;
            ramp_en    <= start;
            cmp_sync   <= {cmp_sync[0], cmp};
            ready_sync <= {ready_sync[0], ready};
        end
    end

    assign cmp_seen   = cmp_sync[1];
    assign ready_seen = ready_sync[1];

    // core state
    // ready is also low for about 13.5 us after every release. Only a fall after it was
    // seen high marks a restart made by the ramp core alone
    logic core_up;
    logic core_restart;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            core_up <= 1'b0;
        else if (ramp_en && ready_seen)
            core_up <= 1'b1;
    end

    assign core_restart = core_up && !ready_seen;

    // range capture
    // RANGE enters range_held without a synchroniser. It is a strap, static around a
    // release, and the 10 us period leaves a marginal capture ample time to settle
    logic range_held;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            range_held <= 1'b0;
        else if (!ramp_en || core_restart)
            range_held <= range_sel;
    end

    assign ramp_range = ramp_en ? range_held : range_sel;

    // ss_done filter
    // arming needs cmp seen low while the core runs. A comparator that sits high from
    // power-up then cannot flag a ramp that has not happened
    logic       armed;
    logic [1:0] high_count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            armed      <= 1'b0;
            high_count <= 2'd0;
            ss_done    <= 1'b0;
        end else if (!ramp_en || !ready_seen) begin
            armed      <= 1'b0;
            high_count <= 2'd0;
            ss_done    <= 1'b0;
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
