// ------------------------------------------------------------------------------
// furl_search_tb.sv  ·  self-checking bench of the null search
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module furl_search_tb;

    localparam real    PERIOD      = 100.0;
    localparam integer CYCLE_LIMIT = 2048;
    localparam integer TIMEOUT     = 4000;

    // phase encoding of furl_search
    localparam logic [2:0] IDLE       = 3'd0;
    localparam logic [2:0] COARSE_CAP = 3'd1;
    localparam logic [2:0] FINE_CAP   = 3'd2;
    localparam logic [2:0] COARSE_DAC = 3'd3;
    localparam logic [2:0] FINE_DAC   = 3'd4;
    localparam logic [2:0] FINAL_CAP  = 3'd5;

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

    logic plant_cmp, table_cmp;
    logic use_table = 1'b0;

    plant detector (
        .CLK(CLK), .CAP(CAP), .DAC(DAC), .SAMPLE(SAMPLE), .STROBE(STROBE), .CMP(plant_cmp)
    );

    // the file plant tracks while it is not in use
    model_plant file_plant (
        .CLK(CLK), .CAP(CAP), .DAC(DAC),
        .SAMPLE(use_table ? SAMPLE : 1'b1), .STROBE(use_table ? STROBE : 1'b0), .CMP(table_cmp)
    );

    assign CMP = use_table ? table_cmp : plant_cmp;

    always #(PERIOD / 2.0) CLK = ~CLK;

    // ------------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------------

    integer failures = 0;
    integer worst_cycles = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 40) $display("FAIL  %0.1f us  %s", $realtime / 1000.0, what);
    endtask

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real clamp(input real x, input real low, input real high);
        return (x < low) ? low : (x > high) ? high : x;
    endfunction

    // ------------------------------------------------------------------------------
    // Contract monitor
    // ------------------------------------------------------------------------------

    realtime    last_rise = 0.0;
    logic [7:0] last_cap, last_dac;
    logic       last_sample = 1'b0, last_strobe = 1'b0, last_done = 1'b0;
    logic [3:0] az_history = 4'b0000;
    integer     settled_cycles = 0;
    logic       code_moved;
    logic       clocked = 1'b0;

    // the SAMPLE pulse in progress
    logic       after_strobe = 1'b0;
    integer     sample_cycles = 0;

    always @(posedge CLK) begin
        last_rise = $realtime;
        clocked   = 1'b1;
    end

    always @(CAP or DAC or DONE or SAMPLE or AZ or STROBE)
        if (RST_N === 1'b1 && $realtime != last_rise)
            fail("an output moved away from a rising CLK edge");

    always @(negedge CLK) begin
        if (RST_N === 1'b0 && clocked && (SAMPLE !== 1'b1 || AZ !== 1'b1 || STROBE !== 1'b0))
            fail("SAMPLE and AZ not high, or STROBE not low, in reset");

        if (RST_N === 1'b1) begin
            if ((^{CAP, DAC, DONE, SAMPLE, AZ, STROBE}) === 1'bx)
                fail("unknown output");

            code_moved     = (CAP !== last_cap) || (DAC !== last_dac);
            settled_cycles = code_moved ? 0 : settled_cycles + 1;

            // A sample either lasts one cycle after a strobe or tracks for the five cycles
            // from the first settling cycle to the sample cycle.
            if (SAMPLE && !last_sample) begin
                after_strobe  = last_strobe;
                sample_cycles = 0;
            end
            if (SAMPLE && (code_moved || dut.phase == IDLE))
                after_strobe = 1'b0;
            if (SAMPLE)
                sample_cycles = sample_cycles + 1;

            if (code_moved && last_sample && !SAMPLE)
                fail("a code changed as SAMPLE fell");
            if (!SAMPLE && last_sample && !after_strobe && sample_cycles < 5)
                fail("a sample-only slot did not track from its first settling cycle");
            if (!SAMPLE && last_sample && !after_strobe && settled_cycles < 6)
                fail("SAMPLE fell before the sample cycle");
            if (SAMPLE && after_strobe && sample_cycles > 1)
                fail("the sample after a strobe lasted more than one cycle");
            if (SAMPLE && after_strobe && (AZ || settled_cycles < 5))
                fail("the sample after a strobe met AZ or an unsettled code");

            if (STROBE && (AZ || SAMPLE))
                fail("STROBE overlaps AZ or SAMPLE");
            if (STROBE && settled_cycles < 5)
                fail("STROBE before the code settled");
            if (STROBE && az_history != 4'b1110)
                fail("STROBE without three cycles of auto-zero and one to amplify");
            if (STROBE && last_strobe)
                fail("STROBE high for more than one cycle");

            if (dut.phase == IDLE && !(SAMPLE && AZ && !STROBE))
                fail("SAMPLE and AZ not high, or STROBE not low, in idle");
            if (DONE && last_done && code_moved)
                fail("codes moved while DONE");
        end

        az_history  = {az_history[2:0], AZ};
        last_cap    = CAP;
        last_dac    = DAC;
        last_sample = SAMPLE;
        last_strobe = STROBE;
        last_done   = DONE;
    end

    // coarse end points and the coarse DAC walk
    real        walk = 0.0;
    integer     coarse_cap_end = -1, coarse_dac_end = -1;
    logic [2:0] last_phase = IDLE;

    always @(negedge CLK) begin
        if (dut.phase == COARSE_DAC && magnitude(dut.centre - detector.dac_null) > walk)
            walk = magnitude(dut.centre - detector.dac_null);
        if (dut.phase == FINE_CAP && last_phase == COARSE_CAP)
            coarse_cap_end = dut.centre;
        if (dut.phase == FINE_DAC && last_phase == COARSE_DAC)
            coarse_dac_end = dut.centre;
        last_phase = dut.phase;
    end

    // Pair votes. CMP is taken on the edge that ends STROBE. A probe pair may move its
    // centre down only when both orders read c+k higher, and up only when both read
    // c-k higher, by one code (16 in the coarse DAC phase) at most.
    localparam logic [1:0] STROBE_SAMPLE = 2'd1;
    localparam logic [1:0] STROBE_ONLY   = 2'd2;

    logic   first_vote = 1'b0, vote_down, vote_up;
    integer vote_step;

    always @(posedge CLK)
        if (RST_N === 1'b1 && STROBE === 1'b1 && dut.phase != IDLE && dut.phase != COARSE_CAP) begin
            if (dut.slot == STROBE_SAMPLE) begin
                first_vote = CMP;
            end else if (dut.slot == STROBE_ONLY) begin
                vote_down = first_vote & ~CMP;
                vote_up   = ~first_vote & CMP;
                vote_step = (dut.phase == COARSE_DAC) ? 16 : 1;
                if (dut.settled > dut.centre && (!vote_up || dut.settled - dut.centre > vote_step))
                    fail($sformatf("pair at %0d stepped up to %0d on votes %b%b",
                                   dut.centre, dut.settled, first_vote, CMP));
                if (dut.settled < dut.centre && (!vote_down || dut.centre - dut.settled > vote_step))
                    fail($sformatf("pair at %0d stepped down to %0d on votes %b%b",
                                   dut.centre, dut.settled, first_vote, CMP));
            end
        end

    // ------------------------------------------------------------------------------
    // Tasks
    // ------------------------------------------------------------------------------

    task automatic bowl(input real cap_null, input real dac_null,
                        input real cap_curvature, input real dac_curvature,
                        input real offset, input real pedestal,
                        input real noise_rms, input integer seed);
        detector.cap_null      = cap_null;
        detector.dac_null      = dac_null;
        detector.cap_curvature = cap_curvature;
        detector.dac_curvature = dac_curvature;
        detector.offset        = offset;
        detector.pedestal      = pedestal;
        detector.noise_rms     = noise_rms;
        detector.seed          = seed;
        detector.memory        = 0.0;
        detector.adversary     = 1'b0;
    endtask

    // START rises between edges and stays high for one clock period
    task automatic pulse_start();
        @(posedge CLK);
        #37;
        START = 1'b1;
        #(PERIOD);
        START = 1'b0;
    endtask

    task automatic calibrate(input string name, output integer cycles);
        logic seen_low;
        @(posedge CLK);
        #37;
        START  = 1'b1;
        START <= #(PERIOD) 1'b0;
        cycles   = 0;
        seen_low = 1'b0;
        walk           = 0.0;
        coarse_cap_end = -1;
        coarse_dac_end = -1;
        while (!(seen_low && DONE) && cycles < TIMEOUT) begin
            @(posedge CLK);
            #1;
            cycles = cycles + 1;
            if (!DONE) seen_low = 1'b1;
        end
        if (cycles >= TIMEOUT)          fail({name, ": DONE never rose"});
        else if (cycles >= CYCLE_LIMIT) fail({name, ": calibration took 2048 cycles or more"});
        if (cycles > worst_cycles) worst_cycles = cycles;
    endtask

    task automatic expect_null(input string name);
        real bias, cap_band, dac_band, cap_target, dac_target;
        bias       = magnitude(detector.offset - detector.pedestal) + 4.0 * detector.noise_rms;
        cap_band   = bias / (16.0 * detector.cap_curvature) + 1.0;
        dac_band   = bias / (128.0 * detector.dac_curvature) + 1.0;
        cap_target = clamp(detector.cap_null, 4.0, 251.0);
        dac_target = clamp(detector.dac_null, 32.0, 223.0);
        if (magnitude(CAP - cap_target) > cap_band || magnitude(DAC - dac_target) > dac_band) begin
            fail($sformatf("%s: codes %0d/%0d, null %0.1f/%0.1f, band %0.1f/%0.1f",
                           name, CAP, DAC, detector.cap_null, detector.dac_null, cap_band, dac_band));
        end

        // a coarse cap stop keeps the held code, a coarse DAC stop is at most one step past
        if (coarse_cap_end < 0 || magnitude(coarse_cap_end - cap_target) > 8.0 + cap_band)
            fail($sformatf("%s: coarse cap ended at %0d", name, coarse_cap_end));
        if (coarse_dac_end < 0 || magnitude(coarse_dac_end - dac_target) > 16.0 + dac_band)
            fail($sformatf("%s: coarse DAC ended at %0d", name, coarse_dac_end));
    endtask

    task automatic run_case(input string name,
                            input real cap_null, input real dac_null,
                            input real cap_curvature, input real dac_curvature,
                            input real offset, input real pedestal,
                            input real noise_rms, input integer seed);
        integer cycles;
        bowl(cap_null, dac_null, cap_curvature, dac_curvature, offset, pedestal, noise_rms, seed);
        calibrate(name, cycles);
        expect_null(name);
        $display("%-24s codes %3d/%3d  null %5.1f/%5.1f  %0d cycles",
                 name, CAP, DAC, cap_null, dac_null, cycles);
    endtask

    task automatic expect_codes(input string name, input integer cycles,
                                input logic [7:0] cap, input logic [7:0] dac);
        if (CAP != cap || DAC != dac)
            fail($sformatf("%s: codes %0d/%0d, not %0d/%0d", name, CAP, DAC, cap, dac));
        $display("%-24s codes %3d/%3d  expected %3d/%3d  %0d cycles", name, CAP, DAC, cap, dac, cycles);
    endtask

    // a noisy run may end anywhere that a probe centre can be
    task automatic expect_inside(input string name, input integer cycles);
        if (CAP < 8'd4 || CAP > 8'd251 || DAC < 8'd32 || DAC > 8'd223)
            fail($sformatf("%s: codes %0d/%0d outside the probe limits", name, CAP, DAC));
        $display("%-24s codes %3d/%3d  inside 4-251/32-223  %0d cycles", name, CAP, DAC, cycles);
    endtask

    // Each line of the +cases list names a plant folder written by the runner and the
    // codes and cycles that it must end within.
    task automatic table_cases();
        string  listing, line, name, folder;
        integer fd, fields, cases, cycles;
        integer cap_low, cap_high, dac_low, dac_high, cycles_max;

        if (!$value$plusargs("cases=%s", listing)) begin
            fail("no +cases list of plant tables");
            return;
        end
        fd = $fopen(listing, "r");
        if (fd == 0) begin
            fail({"cannot open ", listing});
            return;
        end

        cases = 0;
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %s %d %d %d %d %d",
                             name, folder, cap_low, cap_high, dac_low, dac_high, cycles_max);
            if (fields != 7) begin
                fail({"garbled plant case line: ", line});
                continue;
            end

            // the hold tracks the new table in idle before START
            file_plant.load(folder);
            use_table = 1'b1;
            repeat (10) @(posedge CLK);
            calibrate(name, cycles);
            use_table = 1'b0;

            if (CAP < cap_low || CAP > cap_high || DAC < dac_low || DAC > dac_high)
                fail($sformatf("%s: codes %0d/%0d outside %0d-%0d/%0d-%0d",
                               name, CAP, DAC, cap_low, cap_high, dac_low, dac_high));
            if (cycles > cycles_max)
                fail($sformatf("%s: %0d cycles, more than %0d", name, cycles, cycles_max));
            $display("%-24s codes %3d/%3d  inside %0d-%0d/%0d-%0d  %0d cycles",
                     name, CAP, DAC, cap_low, cap_high, dac_low, dac_high, cycles);
            cases = cases + 1;
        end
        $fclose(fd);
        if (cases == 0) fail("the plant case list is empty");
    endtask

    // ------------------------------------------------------------------------------
    // Worst-case driver
    // ------------------------------------------------------------------------------

    // Each phase is pushed the way that makes it longest.
    always @(dut.phase)
        case (dut.phase)
            COARSE_CAP: detector.prefer_higher = 1'b1;
            FINE_DAC:   detector.prefer_higher = 1'b1;
            default:    detector.prefer_higher = 1'b0;
        endcase

    integer phase_cycles [0:5];

    always @(posedge CLK)
        if (detector.adversary && dut.phase != IDLE)
            phase_cycles[dut.phase] = phase_cycles[dut.phase] + 1;

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    // typical bowl, 27 C (V per code squared)
    localparam real CAP_TT = 28.0e-6;
    localparam real DAC_TT = 0.60e-6;

    // slow_hot bowl
    localparam real CAP_HOT = 22.5e-6;
    localparam real DAC_HOT = 0.36e-6;

    localparam real NOISE = 105.0e-6;

    integer cycles, held_cap, held_dac, i, activity, sample_met;

    initial begin
        // reset
        repeat (5) @(posedge CLK);
        #23 RST_N = 1'b1;
        repeat (5) @(posedge CLK);

        // nulls across the code range, noise and offset of either sign
        run_case("mid",          120.3, 128.0, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 11);
        run_case("low cap",       37.6,  71.2, CAP_TT, DAC_TT, -150e-6, 50e-6, NOISE, 12);
        run_case("high",         201.4, 180.7, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 13);
        run_case("near zero",      2.2,  40.5, CAP_TT, DAC_TT, -150e-6, 50e-6, NOISE, 14);
        run_case("near top",     252.6, 215.3, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 15);
        run_case("cap probe low",  8.4,  30.0, CAP_TT, DAC_TT, -150e-6, 50e-6, NOISE, 16);
        run_case("cap probe top",246.5, 226.0, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 17);
        run_case("dac low",      140.0,  33.5, CAP_TT, DAC_TT, -150e-6, 50e-6, NOISE, 18);
        run_case("dac high",      64.7, 222.2, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 19);
        run_case("ends 0/0",       0.0,   0.0, CAP_TT, DAC_TT, -150e-6, 50e-6, NOISE, 20);
        run_case("ends 255/255", 255.0, 255.0, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 21);
        run_case("ends 0/255",     0.0, 255.0, CAP_TT, DAC_TT, -150e-6, 50e-6, NOISE, 22);
        run_case("ends 255/0",   255.0,   0.0, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 23);
        run_case("coarse edge",   16.0, 144.0, CAP_TT, DAC_TT,  150e-6, 50e-6, NOISE, 24);

        // offset favouring the held code, then the next code
        run_case("offset +",      90.5, 150.3, CAP_TT, DAC_TT,  450e-6,  0.0, 0.0, 31);
        run_case("offset -",      90.5, 150.3, CAP_TT, DAC_TT, -450e-6,  0.0, 0.0, 32);
        run_case("offset + hot", 170.2,  97.8, CAP_HOT, DAC_HOT,  450e-6, -50e-6, NOISE, 33);
        run_case("offset - hot", 170.2,  97.8, CAP_HOT, DAC_HOT, -450e-6,  50e-6, NOISE, 34);

        // slow_hot, 3 sigma offset and pedestal favouring the next code, null by DAC 128,
        // then the same favouring the held code
        begin : review
            real nulls [0:3];
            real sign;
            integer n;
            nulls[0] = 126.5;
            nulls[1] = 131.0;
            nulls[2] = 124.0;
            nulls[3] = 137.0;
            for (n = 0; n < 8; n = n + 1) begin
                sign = (n < 4) ? 1.0 : -1.0;
                run_case($sformatf("slow_hot %s DAC null %0.1f", (n < 4) ? "next" : "held", nulls[n % 4]),
                         140.2, nulls[n % 4], CAP_HOT, DAC_HOT, -450e-6 * sign, 50e-6 * sign,
                         (n % 2) ? NOISE : 0.0, 40 + n);
                if (coarse_dac_end < 0 || magnitude(coarse_dac_end - nulls[n % 4]) > 12.0 || walk > 12.0)
                    fail($sformatf("slow_hot: coarse DAC walked to %0d (%0.1f codes) from null %0.1f",
                                   coarse_dac_end, walk, nulls[n % 4]));
            end
        end

        // No carrier. A flat detector leaves offset, pedestal and noise. A steady rise
        // ends the coarse cap at its first compare and a steady fall runs it to 255, and
        // no pair steps on equal votes, so the codes end at 4/128 and 251/128.
        bowl(128.0, 128.0, 0.0, 0.0,  150e-6, 50e-6, 0.0, 91);
        calibrate("no carrier, rise", cycles);
        expect_codes("no carrier, rise", cycles, 8'd4, 8'd128);
        bowl(128.0, 128.0, 0.0, 0.0, -150e-6, 50e-6, 0.0, 92);
        calibrate("no carrier, fall", cycles);
        expect_codes("no carrier, fall", cycles, 8'd251, 8'd128);

        // no carrier with noise, so every vote is a coin toss: DONE in time, codes inside
        // the probe limits, every step on two agreeing votes
        for (i = 0; i < 4; i = i + 1) begin
            bowl(128.0, 128.0, 0.0, 0.0, 0.0, 50e-6, NOISE, 93 + i);
            calibrate($sformatf("no carrier, noise %0d", i), cycles);
            expect_inside($sformatf("no carrier, noise %0d", i), cycles);
        end

        // comparator stuck high, then low, ends as the steady rise and fall above
        force CMP = 1'b1;
        calibrate("CMP stuck high", cycles);
        expect_codes("CMP stuck high", cycles, 8'd4, 8'd128);
        force CMP = 1'b0;
        calibrate("CMP stuck low", cycles);
        expect_codes("CMP stuck low", cycles, 8'd251, 8'd128);
        release CMP;

        // detector tables from the plant cases, each with its own expected end
        table_cases();

        // START held high past DONE
        bowl(60.2, 110.4, CAP_TT, DAC_TT, 100e-6, 50e-6, NOISE, 51);
        @(posedge CLK);
        #37 START = 1'b1;
        cycles = 0;
        while (DONE && cycles < 8) begin
            @(posedge CLK);
            cycles = cycles + 1;
        end
        while (!DONE && cycles < TIMEOUT) begin
            @(posedge CLK);
            cycles = cycles + 1;
        end
        #1;
        expect_null("START held");
        held_cap = CAP;
        held_dac = DAC;
        activity = 0;
        repeat (300) begin
            @(negedge CLK);
            if (!DONE || CAP != held_cap || DAC != held_dac || !AZ || !SAMPLE || STROBE)
                activity = activity + 1;
        end
        #13 START = 1'b0;
        repeat (20) begin
            @(negedge CLK);
            if (!DONE || CAP != held_cap || DAC != held_dac || !AZ || !SAMPLE || STROBE)
                activity = activity + 1;
        end
        if (activity != 0) fail("START held high past DONE changed the outputs");

        // second START edge restarts, on a new null
        bowl(180.6, 60.3, CAP_TT, DAC_TT, -100e-6, 50e-6, NOISE, 52);
        fork
            calibrate("restart", cycles);
            begin : cleared
                integer wait_cycles;
                wait_cycles = 0;
                while (DONE && wait_cycles < 8) begin
                    @(posedge CLK);
                    #1;
                    wait_cycles = wait_cycles + 1;
                end
                if (DONE || CAP != 8'd0 || DAC != 8'd128)
                    fail("second START edge did not clear DONE and the codes");
            end
        join
        expect_null("restart");

        // START after DONE with the hold at the detector's floor, for a new carrier and then
        // again on the same one. The plant's hold keeps a fifth of each step for every cycle
        // of SAMPLE. START loads cap 0, far from the null, and a one-cycle first sample
        // would leave the hold low enough that the first compare reads the fall to cap 16
        // as a rise.
        bowl(200.6, 150.2, CAP_TT, DAC_TT, 100e-6, 50e-6, NOISE, 56);
        detector.memory = 0.2;
        for (i = 0; i < 2; i = i + 1) begin
            if (magnitude(detector.held - detector.floor_level) > 1e-3)
                fail($sformatf("hold at %0.2f mV before START, not at the floor", 1e3 * detector.held));
            calibrate($sformatf("START at the floor %0d", i), cycles);
            expect_null($sformatf("START at the floor %0d", i));
            $display("%-24s codes %3d/%3d  null %5.1f/%5.1f  %0d cycles",
                     $sformatf("START at the floor %0d", i), CAP, DAC, detector.cap_null, detector.dac_null, cycles);
            repeat (20) @(posedge CLK);
        end
        detector.memory = 0.0;

        // START edges in mid-run, eight in a row in the coarse cap phase so some meet SAMPLE.
        // START rises 37 ns after an edge, so the third edge after it must load the codes.
        sample_met = 0;
        for (i = 0; i < 12; i = i + 1) begin
            bowl(100.0 + 7 * i, 90.0 + 11 * i, CAP_TT, DAC_TT, 100e-6, 50e-6, NOISE, 60 + i);
            pulse_start();
            repeat ((i < 8) ? 20 + i : 300 + 97 * (i - 8)) @(posedge CLK);
            fork
                calibrate($sformatf("mid-run restart %0d", i), cycles);
                begin : watch_restart
                    @(posedge START);
                    repeat (2) @(posedge CLK);
                    @(negedge CLK);
                    if (SAMPLE) sample_met = sample_met + 1;
                    @(posedge CLK);
                    #1;
                    if (CAP != 8'd0 || DAC != 8'd128 || dut.phase != COARSE_CAP || dut.count != 3'd0)
                        fail($sformatf("mid-run START edge %0d did not restart at once", i));
                end
            join
            expect_null($sformatf("mid-run restart %0d", i));
        end
        if (sample_met == 0) fail("no START edge met a SAMPLE cycle");

        // reset in mid-run, away from a clock edge
        bowl(75.3, 165.0, CAP_TT, DAC_TT, 100e-6, 50e-6, NOISE, 71);
        pulse_start();
        repeat (500) @(posedge CLK);
        #41 RST_N = 1'b0;
        #1;
        if (CAP !== 8'd0 || DAC !== 8'd128 || DONE !== 1'b0 || AZ !== 1'b1 || SAMPLE !== 1'b1 || STROBE !== 1'b0)
            fail("reset did not clear the outputs at once");
        repeat (4) begin
            @(negedge CLK);
            if (CAP !== 8'd0 || DAC !== 8'd128 || DONE !== 1'b0 || AZ !== 1'b1 || SAMPLE !== 1'b1 || STROBE !== 1'b0)
                fail("outputs moved in reset");
        end
        #29 RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        run_case("after reset", 75.3, 165.0, CAP_TT, DAC_TT, 100e-6, 50e-6, NOISE, 72);

        // START held high through reset is not an edge
        RST_N = 1'b0;
        START = 1'b1;
        repeat (3) @(posedge CLK);
        #29 RST_N = 1'b1;
        activity = 0;
        repeat (50) begin
            @(negedge CLK);
            if (DONE || CAP != 8'd0 || DAC != 8'd128 || !AZ || !SAMPLE || STROBE)
                activity = activity + 1;
        end
        if (activity != 0) fail("START held high through reset began a calibration");
        START = 1'b0;
        repeat (4) @(posedge CLK);

        // worst case
        bowl(128.0, 128.0, CAP_TT, DAC_TT, 0.0, 0.0, 0.0, 81);
        for (i = 0; i < 6; i = i + 1) phase_cycles[i] = 0;
        detector.adversary = 1'b1;
        calibrate("worst case", cycles);
        detector.adversary = 1'b0;
        if (CAP != 8'd227 || DAC != 8'd56)
            fail($sformatf("worst case ended at %0d/%0d, not 227/56", CAP, DAC));

        $display("worst case: %0d cycles from START to DONE, limit %0d", cycles, CYCLE_LIMIT);
        $display("phase cycles: coarse cap %0d, fine cap %0d, coarse DAC %0d, fine DAC %0d, final cap %0d",
                 phase_cycles[COARSE_CAP], phase_cycles[FINE_CAP], phase_cycles[COARSE_DAC],
                 phase_cycles[FINE_DAC], phase_cycles[FINAL_CAP]);
        $display("longest run: %0d cycles", worst_cycles);
        if (worst_cycles >= CYCLE_LIMIT) fail("a run took 2048 cycles or more");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
