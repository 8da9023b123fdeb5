// Sequencer activity while running

`timescale 1ps/1ps

module power_activity;

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int HALF_PS = 1000;
    localparam int FRAME_CLOCKS = 65;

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

    sf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    always #(HALF_PS) clk = !clk;

    initial begin
        int frames;
        int guard;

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

        // Reset
        #(HALF_PS / 2) rst_n = 1'b0;
        #(HALF_PS) rst_n = 1'b1;

        // Shift the table in on falling edges, word 0 and its sign bit first
        @(negedge clk) load = 1'b1;
        for (int word = 0; word < TAPS; word++) begin
            for (int bit_index = WORD - 1; bit_index >= 0; bit_index--) begin
                sdi = table_words[word][bit_index];
                @(negedge clk);
            end
        end
        load = 1'b0;
        sdi = 1'b0;
        run = 1'b1;

        // Skip the frame that accepts run and stop at the next reset slot
        for (frames = 0; frames < 2; frames++) begin
            guard = 0;
            @(posedge clk);
            while (dut.slot != 7'd64 && guard < 2 * FRAME_CLOCKS) begin
                @(posedge clk);
                guard++;
            end
            if (guard >= 2 * FRAME_CLOCKS) begin
                $display("activity: ERROR, the slot counter never reached the reset slot");
                $fatal(1);
            end
        end

        // Dump two running frames
        $dumpfile(dump_path);
        $dumpvars(0, dut);
        repeat (2 * FRAME_CLOCKS) @(posedge clk);
        $dumpoff;
        // Check with a reduction, because $isunknown on this concatenation reports 1 in Icarus 13 with no unknown bit
        if (dut.frame_active !== 1'b1 || ^{tap, rst, hold, valid, th, cr} === 1'bx) begin
            $display("activity: ERROR, the sequencer is not running cleanly");
            $fatal(1);
        end
        $display("activity: %0d clocks of running dumped to %s", 2 * FRAME_CLOCKS, dump_path);
        $finish;
    end

endmodule
