// Sequencer activity while running

`timescale 1ps/1ps

module power_activity;

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int HALF_PS = 1000;
    localparam int FRAME_CLOCKS = 65;
    localparam int FRAMES = 2;

    logic [8:0] table_words [TAPS];
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       sdi = 1'b0;
    logic       run = 1'b0;
    logic       tap, rst, hold, valid, sdo;
    logic [7:0] th, cr;
    string      table_path;
    string      dump_path;
    int         errors = 0;

    sf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    always #(HALF_PS) clk = !clk;

    // Find the reset slot, sampling halfway into each clock's high phase
    task automatic find_reset_slot();
        bit found = 1'b0;
        for (int clock = 0; clock < 2 * FRAME_CLOCKS && !found; clock++) begin
            @(posedge clk);
            #(HALF_PS / 2);
            found = rst === 1'b1;
        end
        if (!found) begin
            $display("activity: ERROR, no reset slot within %0d clocks", 2 * FRAME_CLOCKS);
            $fatal(1);
        end
    endtask

    // Run one frame up to the next reset slot, checking every tap against the table
    task automatic run_frame(int frame);
        logic [7:0] expected_th, expected_cr;
        int seen = 0;
        for (int clock = 0; clock < FRAME_CLOCKS; clock++) begin
            @(posedge clk);
            #(HALF_PS / 2);
            // Reduce instead of $isunknown, which reports 1 on this concatenation in Icarus 13 with no unknown bit
            if (^{tap, rst, hold, valid, th, cr} === 1'bx) begin
                $display("activity: ERROR, an output is unknown in frame %0d clock %0d", frame, clock);
                errors++;
            end
            if (tap === 1'b1 && seen < TAPS) begin
                expected_th = table_words[seen][8] ? 8'd0 : table_words[seen][7:0];
                expected_cr = table_words[seen][8] ? table_words[seen][7:0] : 8'd0;
                if (th !== expected_th || cr !== expected_cr) begin
                    $display("activity: ERROR, frame %0d tap %0d shows th %h cr %h, the table gives th %h cr %h",
                             frame, seen, th, cr, expected_th, expected_cr);
                    errors++;
                end
            end
            if (tap === 1'b1) seen++;
        end
        if (rst !== 1'b1 || valid !== 1'b1) begin
            $display("activity: ERROR, frame %0d does not end in a reset slot with VALID", frame);
            errors++;
        end
        if (seen != TAPS) begin
            $display("activity: ERROR, frame %0d ran %0d taps", frame, seen);
            errors++;
        end
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("activity: ERROR, no +table=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("dump=%s", dump_path)) dump_path = "activity.vcd";
        for (int i = 0; i < TAPS; i++) table_words[i] = 'x;
        $readmemh(table_path, table_words);
        for (int i = 0; i < TAPS; i++) begin
            if ($isunknown(table_words[i])) begin
                $display("activity: ERROR, table word %0d is missing", i);
                $fatal(1);
            end
        end

        // Reset, then let the reset release pass the synchroniser
        #(HALF_PS / 2) rst_n = 1'b0;
        #(HALF_PS) rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Shift the table in on falling edges, word 0 and its sign bit first
        load = 1'b1;
        for (int word = 0; word < TAPS; word++) begin
            for (int bit_index = WORD - 1; bit_index >= 0; bit_index--) begin
                sdi = table_words[word][bit_index];
                @(negedge clk);
            end
        end
        load = 1'b0;
        sdi = 1'b0;
        run = 1'b1;

        // Skip the frame that accepts run and the first one that runs
        find_reset_slot();
        find_reset_slot();

        // Dump whole frames from one reset slot to the next but one
        $dumpfile(dump_path);
        $dumpvars(0, dut);
        for (int frame = 0; frame < FRAMES; frame++) run_frame(frame);
        $dumpflush;
        if (errors != 0) begin
            $display("activity: ERROR, %0d faults while running", errors);
            $fatal(1);
        end
        $display("activity: %0d frames of running dumped to %s at %0t ps", FRAMES, dump_path, $time);
        $finish;
    end

endmodule
