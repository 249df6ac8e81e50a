// ------------------------------------------------------------------------------
// plant.sv  ·  behavioural detector, hold and comparator
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module plant (
    input  logic       CLK,
    input  logic [7:0] CAP,
    input  logic [7:0] DAC,
    input  logic       SAMPLE,
    input  logic       STROBE,
    output logic       CMP
);

    // detector bowl (V, codes)
    real cap_null       = 128.0;
    real dac_null       = 128.0;
    real cap_curvature  = 28.0e-6;
    real dac_curvature  = 0.60e-6;
    real floor_level    = 0.25e-3;

    // comparator and hold errors (V)
    real offset         = 0.0;
    real pedestal       = 0.0;
    real memory         = 0.0;   // part of a step left after each cycle of SAMPLE
    real noise_rms      = 0.0;
    integer seed        = 1;

    // white-box driver for the worst-case run: 1 prefers the higher code, 0 the lower
    bit  adversary      = 1'b0;
    bit  prefer_higher  = 1'b0;

    real        held, target;
    logic [7:0] held_cap, held_dac;

    initial begin
        CMP      = 1'b0;
        held     = 0.0;
        held_cap = 8'd0;
        held_dac = 8'd0;
    end

    function automatic real detector(input logic [7:0] cap, input logic [7:0] dac);
        real dc, dd;
        dc = cap - cap_null;
        dd = dac - dac_null;
        return floor_level + cap_curvature * dc * dc + dac_curvature * dd * dd;
    endfunction

    function automatic real noise();
        integer draw;
        draw = $dist_normal(seed, 0, 1000);
        return noise_rms * draw / 1000.0;
    endfunction

    // hold and latch act mid-cycle, once the logic outputs have settled
    always @(negedge CLK) begin
        if (SAMPLE) begin
            target   = detector(CAP, DAC) + pedestal;
            held     = target + memory * (held - target);
            held_cap = CAP;
            held_dac = DAC;
        end

        if (STROBE) begin
            if (adversary) begin
                if (CAP != held_cap) CMP <= (CAP > held_cap) ^ prefer_higher;
                else                 CMP <= (DAC > held_dac) ^ prefer_higher;
            end else begin
                CMP <= (detector(CAP, DAC) + offset + noise() - held) > 0.0;
            end
        end
    end

endmodule
