// ------------------------------------------------------------------------------
// model_plant.sv  ·  detector, hold and comparator read from a plant folder
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

// Plant folder, named by +plant=PATH or passed to load():
//
//   detector.hex   exactly 65536 lines of 8 hex digits, the detector output in nV
//                  (unsigned) for line CAP*256 + DAC
//   noise.hex      1024 lines or more of 8 hex digits, two's-complement nV, the
//                  whole decision noise (comparator, detector and hold) of one
//                  strobe each, in order
//   plant.txt      "name value" lines with integer values, in any order, each of
//                  these once:
//                    offset_nv            comparator residual offset
//                    pedestal_nv          held value step as SAMPLE falls
//                    droop_nv_per_cycle   held value change per cycle of hold
//                    memory_rise_ppm      part of a rising step that a one-cycle
//                    memory_fall_ppm      sample leaves, and of a falling one
//
// A missing, short or garbled file, an unknown or repeated key, an unknown input
// while the plant is in use, and a strobe beyond the last noise line all end the
// run through $fatal.

module model_plant (
    input  logic       CLK,
    input  logic [7:0] CAP,
    input  logic [7:0] DAC,
    input  logic       SAMPLE,
    input  logic       STROBE,
    output logic       CMP
);

    localparam integer CODES      = 65536;
    localparam integer NOISE_MIN  = 1024;
    localparam real    PPM        = 1.0e6;

    // ------------------------------------------------------------------------------
    // Folder contents
    // ------------------------------------------------------------------------------

    logic [31:0] detector [0:CODES-1];
    int          noise [$];
    string       noise_path;

    real offset, pedestal, droop, memory_rise, memory_fall;

    real    held;
    logic   last_sample;
    integer strobes;
    bit     loaded;

    initial begin
        string folder;
        CMP         = 1'b0;
        loaded      = 1'b0;
        strobes     = 0;
        last_sample = 1'b1;
        if ($value$plusargs("plant=%s", folder)) load(folder);
    end

    // ------------------------------------------------------------------------------
    // Readers
    // ------------------------------------------------------------------------------

    // A line must be exactly the eight hex digits of value, with or without its newline.
    function automatic bit hex_line(input string line, input logic [31:0] value);
        string  digits;
        byte    c;
        integer i;
        if ((^value) === 1'bx) return 1'b0;
        digits = $sformatf("%08h", value);
        if (line == {digits, "\n"} || line == digits) return 1'b1;
        if (line.len() != 9 || line[8] != "\n") return 1'b0;
        for (i = 0; i < 8; i = i + 1) begin
            c = line[i];
            if (c >= "A" && c <= "F") c = c + 8'd32;
            if (c != digits[i]) return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic read_detector(input string path);
        integer fd, lines;
        string  line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_plant: cannot open %s", path);

        $readmemh(path, detector);

        // $readmemh skips blank lines, comments and addresses, so every line is checked
        // against the word that it loaded
        lines = 0;
        while ($fgets(line, fd)) begin
            if (lines >= CODES)
                $fatal(1, "model_plant: %s has more than %0d lines", path, CODES);
            if (!hex_line(line, detector[lines]))
                $fatal(1, "model_plant: %s line %0d is not 8 hex digits", path, lines + 1);
            lines = lines + 1;
        end
        $fclose(fd);
        if (lines != CODES)
            $fatal(1, "model_plant: %s has %0d lines, not %0d", path, lines, CODES);
    endtask

    task automatic read_noise(input string path);
        integer fd;
        string  line;
        int     value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_plant: cannot open %s", path);

        noise.delete();
        while ($fgets(line, fd)) begin
            value = line.atohex();
            if (!hex_line(line, value))
                $fatal(1, "model_plant: %s line %0d is not 8 hex digits", path, noise.size() + 1);
            noise.push_back(value);
        end
        $fclose(fd);
        if (noise.size() < NOISE_MIN)
            $fatal(1, "model_plant: %s has %0d lines, fewer than %0d", path, noise.size(), NOISE_MIN);
    endtask

    // key order of plant.txt values
    localparam integer OFFSET = 0, PEDESTAL = 1, DROOP = 2, RISE = 3, FALL = 4;

    // Icarus compiles a case on strings wrongly, so the keys are compared one by one.
    function automatic integer key_index(input string name);
        if (name == "offset_nv")          return OFFSET;
        if (name == "pedestal_nv")        return PEDESTAL;
        if (name == "droop_nv_per_cycle") return DROOP;
        if (name == "memory_rise_ppm")    return RISE;
        if (name == "memory_fall_ppm")    return FALL;
        return -1;
    endfunction

    task automatic read_constants(input string path);
        integer fd, number, fields, value, index;
        integer values [0:4];
        bit     [4:0] seen;
        string  line, name, text, extra;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_plant: cannot open %s", path);

        seen   = 5'b0;
        number = 0;
        while ($fgets(line, fd)) begin
            number = number + 1;
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields != 2)
                $fatal(1, "model_plant: %s line %0d is not 'name value'", path, number);
            fields = $sscanf(text, "%d", value);
            if (fields != 1 || (^value) === 1'bx || $sformatf("%0d", value) != text)
                $fatal(1, "model_plant: %s line %0d: %s is not an integer", path, number, text);

            index = key_index(name);
            if (index < 0)
                $fatal(1, "model_plant: %s line %0d: unknown key %s", path, number, name);
            if (seen[index])
                $fatal(1, "model_plant: %s line %0d repeats %s", path, number, name);
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(fd);

        if (seen != 5'b11111)
            $fatal(1, "model_plant: %s lacks a key (offset, pedestal, droop, rise, fall found: %b%b%b%b%b)",
                   path, seen[OFFSET], seen[PEDESTAL], seen[DROOP], seen[RISE], seen[FALL]);
        if (values[RISE] < 0 || values[RISE] >= 1000000 || values[FALL] < 0 || values[FALL] >= 1000000)
            $fatal(1, "model_plant: %s: memory must be 0 to 999999 ppm", path);

        offset      = values[OFFSET];
        pedestal    = values[PEDESTAL];
        droop       = values[DROOP];
        memory_rise = values[RISE] / PPM;
        memory_fall = values[FALL] / PPM;
    endtask

    // The hold starts at the codes present in reset, because SAMPLE tracks there.
    task automatic load(input string folder);
        read_detector({folder, "/detector.hex"});
        noise_path = {folder, "/noise.hex"};
        read_noise(noise_path);
        read_constants({folder, "/plant.txt"});
        held        = detector[{8'd0, 8'd128}];
        last_sample = 1'b1;
        strobes     = 0;
        loaded      = 1'b1;
    endtask

    // ------------------------------------------------------------------------------
    // Hold and latch
    // ------------------------------------------------------------------------------

    real target, live;

    // both act mid-cycle, once the logic outputs have settled, as in the behavioural plant
    always @(negedge CLK) begin
        if (!loaded) begin
            if (STROBE !== 1'b0) $fatal(1, "model_plant: STROBE is %b with no plant folder loaded", STROBE);
        end else begin
            if ((^{SAMPLE, STROBE}) === 1'bx)
                $fatal(1, "model_plant: SAMPLE %b, STROBE %b at %0t", SAMPLE, STROBE, $time);
            if ((SAMPLE || STROBE) && (^{CAP, DAC}) === 1'bx)
                $fatal(1, "model_plant: codes %b/%b unknown at %0t", CAP, DAC, $time);

            if (SAMPLE) begin
                target = detector[{CAP, DAC}];
                held   = target + ((target > held) ? memory_rise : memory_fall) * (held - target);
            end else begin
                if (last_sample) held = held + pedestal;
                held = held + droop;
            end
            last_sample = SAMPLE;

            if (STROBE) begin
                if (strobes >= noise.size())
                    $fatal(1, "model_plant: strobe %0d but %s holds %0d lines", strobes + 1, noise_path, noise.size());
                live    = detector[{CAP, DAC}];
                CMP    <= (live + offset + noise[strobes] - held) > 0.0;
                strobes = strobes + 1;
            end
        end
    end

endmodule
