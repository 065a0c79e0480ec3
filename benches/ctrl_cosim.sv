// sine_ctrl around the source model

`timescale 1ns / 1ps

// One input and one output vector, the form that d_cosim maps in order
module ctrl_cosim (
    input  logic [1:0] sense,
    output logic [0:0] drive
);

    logic phase;
    logic bias_ready;
    logic en = 1'b0;
    wire ready;

    assign phase = sense[1];
    assign bias_ready = sense[0];
    assign drive = en;

    sine_ctrl dut (.phase(phase), .bias_ready(bias_ready), .ready(ready));

    integer failures = 0;
    integer checks = 0;
    integer edges = 0;
    integer rises = 0;
    integer wakes = 0;
    realtime edge_time [0:4];

    task automatic fail(input string message);
        failures = failures + 1;
        $display("ctrl check failed at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // Count rising phase edges since bias-ready rose
    always @(posedge bias_ready) begin
        edges = 0;
        wakes = wakes + 1;
    end

    always @(posedge phase) begin
        if (bias_ready === 1'b1) begin
            edges = edges + 1;
            if (edges <= 4)
                edge_time[edges] = $realtime;
        end
    end

    // Check the count half a period after each rising edge
    always @(negedge phase) begin
        checks = checks + 1;
        if ($isunknown(ready))
            fail("ready unknown");
        else if (bias_ready !== 1'b1 && ready !== 1'b0)
            fail("ready high in reset");
        else if (edges < 4 && ready !== 1'b0)
            fail($sformatf("ready high after %0d rising edges", edges));
        else if (edges >= 4 && en === 1'b1 && ready !== 1'b1)
            fail($sformatf("ready low after %0d rising edges", edges));
    end

    // ready rises only on the fourth rising edge, three whole periods on
    always @(posedge ready) begin
        rises = rises + 1;
        checks = checks + 1;
        if (edges != 4 || bias_ready !== 1'b1 || en !== 1'b1)
            fail($sformatf("ready rose after %0d rising edges", edges));
        else if ($realtime - edge_time[4] > 1.0)
            fail("ready rose away from the fourth rising edge");
    end

    // ready holds until reset or power-down
    always @(negedge ready) begin
        checks = checks + 1;
        if (en === 1'b1 && bias_ready === 1'b1)
            fail("ready fell while running");
    end

    // Power down, and check that ready follows within 5 us
    // Power down, and check that ready is low 5 us after en falls, because
    // bias-ready follows en within about a microsecond in the model, and
    // again at the end
    task automatic power_down(input realtime hold);
        en = 1'b0;
        #5000;
        checks = checks + 1;
        if (ready !== 1'b0)
            fail("ready still high 5 us after en fell");
        #(hold - 5000);
        checks = checks + 1;
        if (ready !== 1'b0 || bias_ready !== 1'b0)
            fail("ready or bias-ready high in power-down");
    endtask

    // Wake, wait for the given rising edges after bias-ready, then a while
    task automatic wake(input integer count, input realtime extra);
        en = 1'b1;
        wait (bias_ready === 1'b1);
        wait (edges >= count);
        #extra;
    endtask

    initial begin
        $display("ctrl bench: power-down");
        #20000;
        checks = checks + 1;
        if (ready !== 1'b0)
            fail("ready not low at the start");

        $display("ctrl bench: first wake-up, five periods past ready");
        wake(9, 30000);
        power_down(200000);

        $display("ctrl bench: second wake-up");
        wake(5, 70000);
        power_down(100000);

        $display("ctrl bench: wake-up cut after two periods");
        wake(3, 20000);
        checks = checks + 1;
        if (ready !== 1'b0)
            fail("ready high before its count");
        power_down(100000);

        $display("ctrl bench: last wake-up");
        wake(6, 10000);

        // every full wake-up gives one rising edge of ready
        checks = checks + 1;
        if (wakes != 4)
            fail($sformatf("%0d wake-ups seen, 4 expected", wakes));
        checks = checks + 1;
        if (rises != 3)
            fail($sformatf("ready rose %0d times, 3 expected", rises));
        $display("ctrl bench: %0d checks, %0d failures", checks, failures);
    end

endmodule
