`timescale 1ns/1ps

// d_cosim takes one input and one output vector, element 0 first
module ss_seq_cosim (
    input  logic [0:5] pins,
    output logic [0:2] drives
);

    ss_seq sequencer (
        .clk(pins[0]),
        .rst_n(pins[1]),
        .en(pins[2]),
        .range_sel(pins[3]),
        .cmp(pins[4]),
        .ready(pins[5]),
        .ramp_en(drives[0]),
        .ramp_range(drives[1]),
        .ss_done(drives[2])
    );

endmodule
