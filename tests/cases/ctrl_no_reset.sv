// sine_ctrl without its clear, for the reset test's own test

`timescale 1ns / 1ps

module sine_ctrl (
    input  logic phase,
    input  logic bias_ready,
    output logic ready
);

    logic [3:0] periods;

    always_ff @(posedge phase)
        periods <= {periods[2:0], bias_ready};

    assign ready = periods[3];

endmodule
