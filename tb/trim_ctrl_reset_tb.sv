`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam int PHASE_CYCLES = 40;
    localparam int SEARCH_CYCLES = 16000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       ring_div = 1'b0;
    logic [4:0] code;
    logic       done;
    logic       fail;

    logic clock_on = 1'b0;
    logic ring_on = 1'b0;
    int unknown = 0;
    int samples = 0;

    trim_ctrl dut (.*);

    // clocks
    always #2.5 if (clock_on) clk = ~clk;

    // ring/32 near 1.25 GHz, on a period unrelated to clk
    always #12.83 if (ring_on) ring_div = ~ring_div;

    task automatic check(input string phase);
        samples++;
        if ($isunknown(code) || $isunknown(done) || $isunknown(fail)) begin
            unknown += $isunknown(code) + $isunknown(done) + $isunknown(fail);
            $display("%t %s: code %b done %b fail %b", $time, phase, code, done, fail);
        end
    endtask

    task automatic watch(input string phase, input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            check(phase);
        end
    endtask

    initial begin
        // reset with no clock
        #1 rst_n = 1'b0;
        #1 check("reset, clock stopped");

        clock_on = 1'b1;
        watch("reset, ring idle", PHASE_CYCLES);
        ring_on = 1'b1;
        watch("reset, ring running", PHASE_CYCLES);

        // release off the clock edge
        ring_on = 1'b0;
        #1.3 rst_n = 1'b1;
        watch("released, ring idle", PHASE_CYCLES);
        ring_on = 1'b1;
        watch("released, ring running", PHASE_CYCLES);

        // reset in the middle of a search
        start = 1'b1;
        watch("searching", SEARCH_CYCLES / 2);
        #0.7 rst_n = 1'b0;
        #0.1 check("reset during search");
        watch("reset during search", PHASE_CYCLES);
        #1.3 rst_n = 1'b1;

        // a whole search after the second reset
        start = 1'b0;
        watch("released again", PHASE_CYCLES);
        start = 1'b1;
        watch("searching", SEARCH_CYCLES);

        $display("search finished: %0d", done);
        $display("unknown outputs: %0d in %0d samples", unknown, samples);
        $finish;
    end

endmodule
