// ------------------------------------------------------------------------------
// furl_search_reset_tb.sv  ·  unknown outputs after reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module furl_search_reset_tb;

    localparam real PERIOD = 100.0;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       CMP   = 1'b0;
    logic [7:0] CAP, DAC;
    logic       DONE, SAMPLE, AZ, STROBE;

    furl_search dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .CMP(CMP),
        .CAP(CAP), .DAC(DAC), .DONE(DONE), .SAMPLE(SAMPLE), .AZ(AZ), .STROBE(STROBE)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    integer unknown = 0;
    integer checks  = 0;
    integer seed    = 7;

    // every output bit that reads X or Z counts once a check
    task automatic check_outputs(input string when);
        logic [19:0] outputs;
        integer      i, found;
        outputs = {CAP, DAC, DONE, SAMPLE, AZ, STROBE};
        found   = 0;
        for (i = 0; i < 20; i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) found = found + 1;
        if (found != 0) $display("unknown outputs %s: %b", when, outputs);
        unknown = unknown + found;
        checks  = checks + 1;
    endtask

    // inputs change mid-cycle from a seeded draw
    always @(negedge CLK) begin
        #13;
        START = $random(seed);
        CMP   = $random(seed);
    end

    initial begin
        // held in reset from power-up
        repeat (1) @(posedge CLK);
        repeat (6) begin
            @(negedge CLK);
            #30 check_outputs("in reset");
        end

        // running on random inputs
        #17 RST_N = 1'b1;
        repeat (3000) begin
            @(negedge CLK);
            #30 check_outputs("running");
        end

        // reset again, away from a clock edge
        #11 RST_N = 1'b0;
        #1 check_outputs("as reset asserts");
        repeat (4) begin
            @(negedge CLK);
            #30 check_outputs("in reset");
        end

        $display("%0d checks of 20 output bits", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
