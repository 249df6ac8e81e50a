// ------------------------------------------------------------------------------
// replay_tb.sv  ·  one calibration of the search against a plant folder
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module replay_tb;

    localparam real    PERIOD  = 100.0;
    localparam integer TIMEOUT = 4096;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       CMP;
    logic [7:0] CAP, DAC;
    logic       DONE, SAMPLE, AZ, STROBE;

    furl_search dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .CMP(CMP),
        .CAP(CAP), .DAC(DAC), .DONE(DONE), .SAMPLE(SAMPLE), .AZ(AZ), .STROBE(STROBE)
    );

    model_plant plant (
        .CLK(CLK), .CAP(CAP), .DAC(DAC), .SAMPLE(SAMPLE), .STROBE(STROBE), .CMP(CMP)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    // ------------------------------------------------------------------------------
    // Strobe count
    // ------------------------------------------------------------------------------

    logic   running = 1'b0;
    integer strobes = 0;

    always @(negedge CLK)
        if (running && STROBE === 1'b1) strobes = strobes + 1;

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    integer     cycles = 0;
    logic [7:0] last_cap, last_dac;

    initial begin
        if (!$test$plusargs("plant="))
            $fatal(1, "replay_tb: no +plant=PATH");

        // reset
        repeat (5) @(posedge CLK);
        #23 RST_N = 1'b1;
        repeat (5) @(posedge CLK);
        if (!plant.loaded)
            $fatal(1, "replay_tb: the plant folder did not load");

        // START rises between edges and stays high for one period, as in the logic bench
        #37;
        START    = 1'b1;
        START   <= #(PERIOD) 1'b0;
        running  = 1'b1;
        last_cap = CAP;
        last_dac = DAC;

        // cycles are rising edges after START, as the logic bench counts them
        while (DONE !== 1'b1) begin
            @(posedge CLK);
            #1;
            cycles = cycles + 1;
            if ((^{CAP, DAC, DONE}) === 1'bx)
                $fatal(1, "replay_tb: unknown output at cycle %0d", cycles);
            if (CAP != last_cap || DAC != last_dac)
                $display("code %0d %0d %0d", cycles, CAP, DAC);
            last_cap = CAP;
            last_dac = DAC;
            if (cycles >= TIMEOUT && DONE !== 1'b1)
                $fatal(1, "replay_tb: no DONE within %0d cycles", TIMEOUT);
        end
        running = 1'b0;

        if (strobes != plant.strobes)
            $fatal(1, "replay_tb: %0d strobes seen, %0d noise lines used", strobes, plant.strobes);

        $display("cap = %0d", CAP);
        $display("dac = %0d", DAC);
        $display("cycles = %0d", cycles);
        $display("strobes = %0d", strobes);
        $finish;
    end

endmodule
