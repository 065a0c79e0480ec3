// rutsine ready counter

`timescale 1ns / 1ps

module sine_ctrl (
    input  logic phase,
    input  logic bias_ready,
    output logic ready
);

    // Count rising phase edges in a thermometer code, so that every flop
    // switches once per wake-up. Only the first stage has a one on its input
    // when bias_ready releases the clear, so the first two stages are also
    // the release synchroniser.
    logic [3:0] periods;

    always_ff @(posedge phase or negedge bias_ready) begin
        if (!bias_ready)
            periods <= 4'b0000;
        else
            periods <= {periods[2:0], 1'b1};
    end

    // ready after three whole periods, from the first rising edge to the fourth
    assign ready = periods[3];

endmodule
