`timescale 1ns/1ps

module core_model #(
    parameter real HOLD_NS = 13500.0,
    parameter real RAMP_R0_NS = 1.0e6,
    parameter real RAMP_R1_NS = 4.0e6
) (
    input  logic ramp_en,
    input  logic ramp_range,
    input  logic vdd_up,
    input  logic cmp_forced,
    input  logic cmp_force_value,
    input  logic ready_forced,
    input  logic ready_force_value,
    output logic ready,
    output logic cmp
);

    logic run;
    logic released;
    logic above_threshold = 1'b0;
    real  level = 0.0;
    int   range_moves = 0;

    // the reset is held for HOLD_NS after every request ends, whatever its width
    assign run = ramp_en & vdd_up;
    assign #(HOLD_NS, 0) released = run;

    // VSO over its final value, in 1 us steps kept off the clock edges of the testbench
    initial begin
        #130;
        forever begin
            #1000;
            if (released !== 1'b1)
                level = 0.0;
            else if (ramp_range === 1'b1)
                level = level + 1000.0 / RAMP_R1_NS;
            else
                level = level + 1000.0 / RAMP_R0_NS;
            if (level > 1.0)
                level = 1.0;
            above_threshold = level >= 0.95;
        end
    end

    // a forced line stands for a glitch on its driver alone, the core's state goes on
    assign ready = ready_forced ? ready_force_value : released;
    assign cmp = cmp_forced ? cmp_force_value : (released & above_threshold);

    // the core must never see RANGE move while its ramp runs
    always @(ramp_range)
        if (released === 1'b1)
            range_moves++;

endmodule
