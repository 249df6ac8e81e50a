// ------------------------------------------------------------------------------
// furl_search.sv  ·  cap and tuning DAC null search
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module furl_search (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       CMP,
    output logic [7:0] CAP,
    output logic [7:0] DAC,
    output logic       DONE,
    output logic       SAMPLE,
    output logic       AZ,
    output logic       STROBE
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    localparam logic [7:0] CAP_PROBE        = 8'd4;
    localparam logic [7:0] DAC_PROBE        = 8'd32;
    localparam logic [7:0] COARSE_STEP      = 8'd16;
    localparam logic [7:0] DAC_START        = 8'd128;
    localparam logic [4:0] FINE_CAP_PAIRS   = 5'd16;
    localparam logic [4:0] FINE_DAC_PAIRS   = 5'd24;
    localparam logic [4:0] FINAL_CAP_PAIRS  = 5'd8;

    typedef enum logic [2:0] {
        IDLE,
        COARSE_CAP,
        FINE_CAP,
        COARSE_DAC,
        FINE_DAC,
        FINAL_CAP
    } phase_t;

    // Every slot begins with a code change in its cycle 0.
    //
    //   slot            cycles   1-3        4         5        6        7
    //   SETTLE_SAMPLE   7        AZ SAMPLE  SAMPLE    SAMPLE   -
    //   STROBE_SAMPLE   8        AZ         amplify   STROBE   SAMPLE   -
    //   STROBE_ONLY     6        AZ         amplify   STROBE
    //
    // AZ falls a whole cycle before STROBE rises, because a latch strobed as AZ
    // falls fires on equal preamplifier outputs. CMP is taken on the edge that
    // ends STROBE. A slot that samples ends with an empty cycle, so SAMPLE is low
    // for a whole cycle before the next code goes out and the charge of the cap
    // switches never reaches the hold.
    //
    // SAMPLE and AZ are high in reset and idle, so the hold tracks the detector and
    // every offset storage node has a DC path. SETTLE_SAMPLE tracks from its first
    // settling cycle, because a one-cycle sample keeps part of a large step. Its
    // cycle 0 keeps SAMPLE and AZ as they were, so a START in idle or in a sample
    // cycle enters at once and SAMPLE never falls as a code changes. AZ may overlap a
    // tracking SAMPLE, because both preamplifier inputs sit on the hold during AZ and
    // the next slot auto-zeroes again before its strobe.
    typedef enum logic [1:0] {
        SETTLE_SAMPLE,
        STROBE_SAMPLE,
        STROBE_ONLY
    } slot_t;

    // ------------------------------------------------------------------------------
    // Reset release and START edge
    // ------------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // The chain resets high, so a START already high when reset ends is not an edge.
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) start_sync <= 3'b111;
        else          start_sync <= {start_sync[1:0], START};

    assign start_edge = start_sync[1] & ~start_sync[2];

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    phase_t     phase,         phase_next;
    slot_t      slot,          slot_next;
    logic [2:0] count,         count_next;
    logic [7:0] centre,        centre_next;
    logic [4:0] pairs,         pairs_next;
    logic       order_a,       order_a_next;
    logic       heading_set,   heading_set_next;
    logic       heading_up,    heading_up_next;
    logic [7:0] cap_next, dac_next;
    logic       done_next;

    // ------------------------------------------------------------------------------
    // Probe pair decision
    // ------------------------------------------------------------------------------

    logic       cap_phase;
    logic [7:0] probe, lowest, highest, step;
    logic       step_down, step_up, may_step, at_limit;
    logic [7:0] moved, settled;
    logic       pair_continue;

    always_comb begin
        cap_phase = (phase == FINE_CAP) || (phase == FINAL_CAP);
        probe     = cap_phase ? CAP_PROBE : DAC_PROBE;
        lowest    = probe;
        highest   = 8'd255 - probe;
        step      = (phase == COARSE_DAC) ? COARSE_STEP : 8'd1;

        // order A holds c-k against live c+k, order B the reverse
        step_down = order_a & ~CMP;
        step_up   = ~order_a & CMP;

        may_step = step_down ? (centre > lowest) : step_up ? (centre < highest) : 1'b0;
        if (phase == COARSE_DAC && heading_set && heading_up != step_up)
            may_step = 1'b0;

        if (step_down) moved = (centre < lowest + step)  ? lowest  : centre - step;
        else           moved = (centre > highest - step) ? highest : centre + step;

        // The coarse DAC needs no pair limit, because its heading is locked after the
        // first step and a clamp ends it within six pairs.
        case (phase)
            FINE_CAP:  at_limit = (pairs + 5'd1 >= FINE_CAP_PAIRS);
            FINE_DAC:  at_limit = (pairs + 5'd1 >= FINE_DAC_PAIRS);
            FINAL_CAP: at_limit = (pairs + 5'd1 >= FINAL_CAP_PAIRS);
            default:   at_limit = 1'b0;
        endcase

        settled       = may_step ? moved : centre;
        pair_continue = may_step && moved != lowest && moved != highest && !at_limit;
    end

    // ------------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------------

    logic [7:0] coarse_cap, fine_start;

    always_comb begin
        phase_next         = phase;
        slot_next          = slot;
        count_next         = count + 3'd1;
        centre_next        = centre;
        pairs_next         = pairs;
        order_a_next       = order_a;
        heading_set_next   = heading_set;
        heading_up_next    = heading_up;
        cap_next           = CAP;
        dac_next           = DAC;
        done_next          = DONE;

        coarse_cap = CMP ? centre : CAP;
        fine_start = (coarse_cap < CAP_PROBE) ? CAP_PROBE
                   : (coarse_cap > 8'd255 - CAP_PROBE) ? 8'd255 - CAP_PROBE : coarse_cap;

        if (phase != IDLE) begin
            case (slot)
                SETTLE_SAMPLE:
                    if (count == 3'd6) begin
                        slot_next  = STROBE_SAMPLE;
                        count_next = 3'd0;
                        if (phase == COARSE_CAP) begin
                            centre_next = CAP;
                            cap_next    = CAP + COARSE_STEP;
                        end else if (cap_phase) begin
                            cap_next = centre + probe;
                        end else begin
                            dac_next = centre + probe;
                        end
                    end

                STROBE_SAMPLE:
                    if (STROBE) begin
                        order_a_next = CMP;

                        // first rise, or the top code, ends the coarse cap phase
                        if (phase == COARSE_CAP && (CMP || CAP == 8'd255)) begin
                            phase_next  = FINE_CAP;
                            slot_next   = SETTLE_SAMPLE;
                            count_next  = 3'd0;
                            centre_next = fine_start;
                            cap_next    = fine_start - CAP_PROBE;
                            pairs_next  = 5'd0;
                        end
                    end else if (count == 3'd7) begin
                        count_next = 3'd0;
                        if (phase == COARSE_CAP) begin
                            centre_next = CAP;
                            cap_next    = (CAP >= 8'd255 - COARSE_STEP) ? 8'd255 : CAP + COARSE_STEP;
                        end else begin
                            slot_next = STROBE_ONLY;
                            if (cap_phase) cap_next = centre - probe;
                            else           dac_next = centre - probe;
                        end
                    end

                default:
                    if (STROBE) begin
                        slot_next  = SETTLE_SAMPLE;
                        count_next = 3'd0;
                        pairs_next = pairs + 5'd1;
                        if (phase == COARSE_DAC && may_step) begin
                            heading_set_next = 1'b1;
                            heading_up_next  = step_up;
                        end

                        if (pair_continue) begin
                            centre_next = moved;
                            if (cap_phase) cap_next = moved - probe;
                            else           dac_next = moved - probe;
                        end else begin
                            pairs_next = 5'd0;
                            case (phase)
                                FINE_CAP: begin
                                    phase_next       = COARSE_DAC;
                                    cap_next         = settled;
                                    centre_next      = DAC_START;
                                    dac_next         = DAC_START - DAC_PROBE;
                                    heading_set_next = 1'b0;
                                end
                                COARSE_DAC: begin
                                    phase_next  = FINE_DAC;
                                    centre_next = settled;
                                    dac_next    = settled - DAC_PROBE;
                                end
                                FINE_DAC: begin
                                    phase_next  = FINAL_CAP;
                                    dac_next    = settled;
                                    centre_next = CAP;
                                    cap_next    = CAP - CAP_PROBE;
                                end
                                default: begin
                                    phase_next = IDLE;
                                    cap_next   = settled;
                                    done_next  = 1'b1;
                                end
                            endcase
                        end
                    end
            endcase
        end

        if (start_edge) begin
            phase_next       = COARSE_CAP;
            slot_next        = SETTLE_SAMPLE;
            count_next       = 3'd0;
            centre_next      = 8'd0;
            pairs_next       = 5'd0;
            heading_set_next = 1'b0;
            cap_next         = 8'd0;
            dac_next         = DAC_START;
            done_next        = 1'b0;
        end
    end

    // ------------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------------

    logic busy_next, slot_entry;

    assign busy_next  = (phase_next != IDLE);
    assign slot_entry = (slot_next == SETTLE_SAMPLE && count_next == 3'd0);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            phase       <= IDLE;
            slot        <= SETTLE_SAMPLE;
            count       <= 3'd0;
            centre      <= 8'd0;
            pairs       <= 5'd0;
            order_a     <= 1'b0;
            heading_set <= 1'b0;
            heading_up  <= 1'b0;
            CAP         <= 8'd0;
            DAC         <= DAC_START;
            DONE        <= 1'b0;
            AZ          <= 1'b1;
            SAMPLE      <= 1'b1;
            STROBE      <= 1'b0;
        end else begin
            phase       <= phase_next;
            slot        <= slot_next;
            count       <= count_next;
            centre      <= centre_next;
            pairs       <= pairs_next;
            order_a     <= order_a_next;
            heading_set <= heading_set_next;
            heading_up  <= heading_up_next;
            CAP         <= cap_next;
            DAC         <= dac_next;
            DONE        <= done_next;

            // analog controls straight from flops
            if (!busy_next) begin
                AZ     <= 1'b1;
                SAMPLE <= 1'b1;
                STROBE <= 1'b0;
            end else if (slot_entry) begin
                STROBE <= 1'b0;
            end else begin
                AZ     <= count_next >= 3'd1 && count_next <= 3'd3;
                SAMPLE <= (slot_next == SETTLE_SAMPLE && count_next >= 3'd1 && count_next <= 3'd5)
                       || (slot_next == STROBE_SAMPLE && count_next == 3'd6);
                STROBE <= count_next == 3'd5 && slot_next != SETTLE_SAMPLE;
            end
        end

endmodule
