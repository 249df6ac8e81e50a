// ------------------------------------------------------------------------------
// furl_search_cosim.sv  ·  d_cosim wrapper with one bus each way
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module furl_search_cosim (
    input  logic [3:0]  din,
    output logic [19:0] dout
);

    // din  = {CMP, START, RST_N, CLK}
    // dout = {STROBE, AZ, SAMPLE, DONE, DAC[7:0], CAP[7:0]}
    furl_search search (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .START  (din[2]),
        .CMP    (din[3]),
        .CAP    (dout[7:0]),
        .DAC    (dout[15:8]),
        .DONE   (dout[16]),
        .SAMPLE (dout[17]),
        .AZ     (dout[18]),
        .STROBE (dout[19])
    );

endmodule
