// Sequencer timing testbench

`timescale 1ps/1ps

module sequencer_timing_tb;

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int BITS = TAPS * WORD;
    localparam int SLOTS = 65;
    localparam int HALF_PS = 1000;
    localparam int LAUNCH_PS = 200;
    localparam int SAMPLE_PS = 500;
    localparam int PRINT_LIMIT = 300;
    localparam longint TIMEOUT_PS = 64'd400_000_000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       sdi = 1'b0;
    logic       run = 1'b0;
    logic       tap, rst, hold, valid, sdo;
    logic [7:0] th, cr;

    sf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    always #HALF_PS clk = ~clk;

    // Expected outputs per half-slot
    bit          active;
    int          half;
    int          frame;
    bit          expect_tap, expect_rst, expect_hold, expect_valid, valid_open;
    logic [15:0] expect_bus;
    int          phase_errors;

    sequencer_reference reference (.*, .loaded_table(-1), .loaded(), .frame_table());

    // Counters and reporting
    int    failures = 0;
    int    unknown_outputs = 0;
    int    printed = 0;
    int    samples = 0;
    int    valid_frames = 0;
    int    first_frames = 0;
    string scenario = "none";

    localparam int BENCH = 0;
    localparam int TAP_CHECK = 1;
    localparam int RST_CHECK = 2;
    localparam int HOLD_CHECK = 3;
    localparam int VALID_CHECK = 4;
    localparam int BUS_CHECK = 5;
    localparam int BUS_MOVED = 6;
    localparam int MARKED_FRAME = 7;
    localparam int MISSED_FRAME = 8;
    localparam int CHECKS = 9;

    int check_failures [CHECKS];

    function automatic string check_name(input int check);
        case (check)
            BENCH:        return "bench";
            TAP_CHECK:    return "tap";
            RST_CHECK:    return "rst";
            HOLD_CHECK:   return "hold";
            VALID_CHECK:  return "valid";
            BUS_CHECK:    return "th_cr";
            BUS_MOVED:    return "th_cr_during_tap";
            MARKED_FRAME: return "valid_frame_taps";
            default:      return "valid_after_load";
        endcase
    endfunction

    task automatic fail(input int check, input string message);
        failures++;
        check_failures[check]++;
        if (printed < PRINT_LIMIT) begin
            $display("FAIL %0t ps [%s] frame %0d half-slot %0d: %s", $time, scenario, frame, half, message);
            printed++;
        end
    endtask

    function automatic logic [15:0] bus(input logic [8:0] word);
        return word[8] ? {word[7:0], 8'h00} : {8'h00, word[7:0]};
    endfunction

    // Reference out of step with the clock
    always @(phase_errors) fail(BENCH, "reference lost the clock phase");

    // Table loaded in full by the bench
    logic [8:0] table_words [TAPS];
    bit         table_intact = 1'b0;
    bit         first_pending = 1'b0;
    int         last_load_end = -1;
    int         tap_halves [TAPS];
    bit         frame_tap_bad = 1'b0;

    // Compare the outputs in the middle of every half-slot
    logic [20:0] outputs;

    always @(clk) if (active) begin
        #SAMPLE_PS;
        samples++;

        // Icarus 13 reports a concatenation as unknown even when every bit is
        // known, so gather the outputs into one vector first.
        outputs = {tap, rst, hold, valid, th, cr, sdo};
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            if (printed < PRINT_LIMIT) begin
                $display("UNKNOWN %0t ps [%s] frame %0d half-slot %0d: tap %b rst %b hold %b valid %b th %h cr %h sdo %b",
                         $time, scenario, frame, half, tap, rst, hold, valid, th, cr, sdo);
                printed++;
            end
        end

        if (tap !== expect_tap) fail(TAP_CHECK, $sformatf("TAP %b, expected %b", tap, expect_tap));
        if (rst !== expect_rst) fail(RST_CHECK, $sformatf("RST %b, expected %b", rst, expect_rst));
        if (hold !== expect_hold) fail(HOLD_CHECK, $sformatf("HOLD %b, expected %b", hold, expect_hold));
        if (!valid_open && valid !== expect_valid) fail(VALID_CHECK, $sformatf("VALID %b, expected %b", valid, expect_valid));
        if (valid === 1'b1 && hold !== 1'b1) fail(VALID_CHECK, "VALID high without HOLD");
        if ({cr, th} !== expect_bus) fail(BUS_CHECK, $sformatf("TH %h CR %h, expected TH %h CR %h", th, cr, expect_bus[7:0], expect_bus[15:8]));

        // Record which taps conducted with the loaded table
        if (half == 0) begin
            for (int i = 0; i < TAPS; i++) tap_halves[i] = 0;
            frame_tap_bad = 1'b0;
        end
        if (half < 128 && half % 4 < 2 && tap === 1'b1) begin
            if (table_intact && {cr, th} === bus(table_words[half / 4])) tap_halves[half / 4]++;
            else frame_tap_bad = 1'b1;
        end
        if (half >= 128 || half % 4 >= 2) begin
            if (tap !== 1'b0) frame_tap_bad = 1'b1;
        end

        // Check every frame that VALID marks
        if (half == 127 && valid === 1'b1) check_marked_frame();
    end

    task automatic check_marked_frame;
        int conducted;
        conducted = 0;
        for (int i = 0; i < TAPS; i++) if (tap_halves[i] == 2) conducted++;
        if (conducted != TAPS)
            fail(MARKED_FRAME, $sformatf("VALID marks a frame in which %0d of %0d taps conducted with the loaded table",
                                         conducted, TAPS));
        else if (frame_tap_bad)
            fail(MARKED_FRAME, "VALID marks a frame with a stray TAP or a tap on the wrong code");
        valid_frames++;
        if (first_pending) begin
            first_pending = 1'b0;
            first_frames++;
        end
    endtask

    // TH/CR must stay put while TAP is high
    time bus_change = -1;
    time tap_fall = -1;

    always @(th or cr) if (active && rst_n) begin
        bus_change = $time;
        if (tap === 1'b1 || tap_fall == $time) fail(BUS_MOVED, "TH/CR changed while TAP was high");
    end

    always @(posedge tap) if (bus_change == $time) fail(BUS_MOVED, "TH/CR changed as TAP rose");
    always @(negedge tap) tap_fall = $time;

    // Stimulus helpers
    int slot_now;

    task automatic next_edge;
        @(posedge clk);
        #LAUNCH_PS;
        slot_now = half / 2;
    endtask

    task automatic to_slot(input int slot);
        do next_edge(); while (slot_now != slot);
    endtask

    task automatic frames(input int count);
        repeat (count * SLOTS) next_edge();
    endtask

    task automatic pulse_reset;
        @(negedge clk);
        #LAUNCH_PS;
        rst_n = 1'b0;
        @(posedge clk);
        @(negedge clk);
        #LAUNCH_PS;
        rst_n = 1'b1;
        table_intact = 1'b0;
        first_pending = 1'b0;
    endtask

    // Release rst_n offset_ps after a rising or falling clock edge (before it when negative)
    task automatic pulse_reset_near(input bit rising, input int offset_ps);
        @(negedge clk);
        #LAUNCH_PS;
        rst_n = 1'b0;
        @(posedge clk);
        if (rising) @(negedge clk);
        else        @(posedge clk);
        #(HALF_PS + offset_ps);
        rst_n = 1'b1;
        table_intact = 1'b0;
        first_pending = 1'b0;
    endtask

    function automatic logic [31:0] scramble(input logic [31:0] state);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    // Shift a fresh table in; load rises after the edge at start_slot
    task automatic load_table(input int seed, input int start_slot);
        logic [8:0]  words [TAPS];
        logic [31:0] state;

        state = 32'h9E37_79B9 ^ (seed * 32'h0101_0107);
        for (int i = 0; i < TAPS; i++) begin
            state = scramble(state);
            words[i] = state[8:0];
        end

        if (first_pending)
            fail(MISSED_FRAME, $sformatf("no VALID frame after the load that ended at slot %0d", last_load_end));

        to_slot(start_slot);
        load = 1'b1;
        table_intact = 1'b0;
        for (int i = 0; i < TAPS; i++) begin
            for (int b = WORD - 1; b >= 0; b--) begin
                sdi = words[i][b];
                next_edge();
            end
        end
        load = 1'b0;
        sdi = 1'bx;
        last_load_end = slot_now;

        for (int i = 0; i < TAPS; i++) table_words[i] = words[i];
        table_intact = 1'b1;
        first_pending = run;
    endtask

    function automatic int end_to_start(input int end_slot);
        return ((end_slot - BITS) % SLOTS + SLOTS) % SLOTS;
    endfunction

    // Reset releases near an edge, in ps after it
    localparam int NEAR_OFFSETS = 6;
    int near_offset_ps [NEAR_OFFSETS] = '{-50, -20, -5, 5, 20, 50};

    // Scenarios
    initial begin
        logic [31:0] state;
        int fall_slot;
        int frames_before;

        // Leave sdi unknown outside a load, so any use of it shows
        sdi = 1'bx;

        scenario = "a: load then run";
        $display("sequencer_timing: %s", scenario);
        #(3 * HALF_PS);
        pulse_reset();
        frames(2);
        load_table(1, 10);
        frames(1);
        run = 1'b1;
        first_pending = 1'b1;
        frames(8);
        if (valid_frames < 6) fail(MISSED_FRAME, $sformatf("only %0d VALID frames while running", valid_frames));

        scenario = "b: run rises at each slot";
        $display("sequencer_timing: %s", scenario);
        run = 1'b0;
        frames(2);
        for (int position = 0; position < SLOTS; position++) begin
            fall_slot = (position * 29 + 11) % SLOTS;
            to_slot(position);
            run = 1'b1;
            frames(2);
            to_slot(fall_slot);
            run = 1'b0;
            frames(2);
            if (position % 16 == 15)
                $display("sequencer_timing: run rose at slots 0 to %0d, %0d failures", position, failures);
        end

        scenario = "b: run changes every slot";
        $display("sequencer_timing: %s", scenario);
        state = 32'h1234_5679;
        repeat (40 * SLOTS) begin
            state = scramble(state);
            run = state[7];
            next_edge();
        end
        run = 1'b0;
        frames(2);

        scenario = "c: load ends at each slot";
        $display("sequencer_timing: %s", scenario);
        run = 1'b1;
        for (int position = 0; position < SLOTS; position++) begin
            load_table(100 + position, end_to_start(position));
            if (last_load_end != position) fail(BENCH, $sformatf("load ended at slot %0d, meant %0d", last_load_end, position));
            frames(3);
            if (position % 16 == 15)
                $display("sequencer_timing: loads ended at slots 0 to %0d, %0d failures", position, failures);
        end

        scenario = "d: load raised in a running frame";
        $display("sequencer_timing: %s", scenario);
        for (int position = 0; position < SLOTS; position++) begin
            frames(1);
            load_table(200 + position, position);
            frames(3);
            if (position % 16 == 15)
                $display("sequencer_timing: loads raised at slots 0 to %0d, %0d failures", position, failures);
        end

        scenario = "e: reset while running";
        $display("sequencer_timing: %s", scenario);
        for (int position = 0; position < SLOTS; position += 13) begin
            to_slot(position);
            pulse_reset();
            frames(3);
            load_table(300 + position, (position + 20) % SLOTS);
            frames(3);
        end

        scenario = "f: reset released near a clock edge";
        $display("sequencer_timing: %s", scenario);
        for (int position = 0; position < 2 * NEAR_OFFSETS; position++) begin
            to_slot((position * 23 + 5) % SLOTS);
            pulse_reset_near(position < NEAR_OFFSETS, near_offset_ps[position % NEAR_OFFSETS]);
            frames(1);
            load_table(400 + position, (position * 17 + 3) % SLOTS);
            frames_before = valid_frames;
            frames(4);
            if (valid_frames - frames_before < 3)
                fail(MISSED_FRAME, $sformatf("%0d VALID frames in the 4 frames after a reset released %0d ps from a %s edge",
                                             valid_frames - frames_before, near_offset_ps[position % NEAR_OFFSETS],
                                             position < NEAR_OFFSETS ? "rising" : "falling"));
        end
        $display("sequencer_timing: resets released near an edge, %0d failures", failures);

        if (first_pending)
            fail(MISSED_FRAME, $sformatf("no VALID frame after the load that ended at slot %0d", last_load_end));

        $display("sequencer_timing: %0d half-slots compared, %0d VALID frames checked, %0d of them first after a load",
                 samples, valid_frames, first_frames);
        report();
    end

    task automatic report;
        if (printed >= PRINT_LIMIT) $display("sequencer_timing: only the first %0d failures were printed", PRINT_LIMIT);
        for (int i = 0; i < CHECKS; i++) $display("check %s = %0d", check_name(i), check_failures[i]);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // Stop a hung run
    initial begin
        #(TIMEOUT_PS);
        fail(BENCH, "time-out");
        report();
    end

endmodule
