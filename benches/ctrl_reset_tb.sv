// sine_ctrl reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real period = 100000.0;

    logic phase;
    logic bias_ready;
    wire ready;
    integer samples = 0;
    integer unknown = 0;
    integer ones_in_reset = 0;

    sine_ctrl dut (.phase(phase), .bias_ready(bias_ready), .ready(ready));

    // Sample ready every microsecond once reset has been asserted
    initial begin
        #1500;
        forever begin
            samples = samples + 1;
            if ($isunknown(ready)) begin
                unknown = unknown + 1;
                if (unknown <= 10)
                    $display("unknown ready at %0t ns", $time);
            end
            if (bias_ready === 1'b0 && ready !== 1'b0)
                ones_in_reset = ones_in_reset + 1;
            #1000;
        end
    end

    // Run the comparator as in a wake-up: parked high, then a quarter period
    // to the first falling edge
    task automatic wake(input integer periods);
        #(period / 4) phase = 1'b0;
        repeat (periods) begin
            #(period / 2) phase = 1'b1;
            #(period / 2) phase = 1'b0;
        end
    endtask

    initial begin
        // power up with every input unknown, then assert reset
        phase = 1'bx;
        bias_ready = 1'bx;
        #1000 bias_ready = 1'b0;

        // clock running while held in reset
        $display("reset held with phase running");
        repeat (3) begin
            #(period / 2) phase = 1'b1;
            #(period / 2) phase = 1'b0;
        end

        // first wake-up
        $display("first wake-up");
        phase = 1'b1;
        #46000 bias_ready = 1'b1;
        wake(6);

        // power-down mid-period with phase unknown, as its block goes down
        $display("power-down with phase unknown");
        #30000 bias_ready = 1'b0;
        phase = 1'bx;
        #200000;

        // second wake-up cut short after two periods
        $display("second wake-up, cut after two periods");
        phase = 1'b1;
        #100000 bias_ready = 1'b1;
        wake(2);
        #10000 bias_ready = 1'b0;
        #50000;

        // third wake-up runs to ready
        $display("third wake-up");
        phase = 1'b1;
        #60000 bias_ready = 1'b1;
        wake(5);

        $display("%0d samples, %0d unknown, %0d high in reset", samples, unknown, ones_in_reset);
        $display("unknown_outputs: %0d", unknown);
        $finish;
    end

endmodule
