// Sequencer reset test

`timescale 1ps/1ps

module sequencer_reset_tb;

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int SLOTS = 65;
    localparam int HALF_PS = 1000;
    localparam int LAUNCH_PS = 200;
    localparam int SAMPLE_PS = 500;
    localparam int PRINT_LIMIT = 50;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'bx;
    logic       sdi = 1'bx;
    logic       run = 1'bx;
    logic       tap, rst, hold, valid, sdo;
    logic [7:0] th, cr;
    logic [20:0] outputs;

    int    failures = 0;
    int    unknown_outputs = 0;
    int    samples = 0;
    int    printed = 0;
    string scenario = "none";
    bit    checking = 1'b0;
    int    taps_seen = 0;

    sf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    always #HALF_PS if (clock_on) clk = ~clk;

    // Count unknown outputs in one sample
    //
    // Icarus 13 reports a concatenation as unknown even when every bit is
    // known, so the outputs are gathered into one vector first.
    task automatic sample_outputs;
        samples++;
        outputs = {tap, rst, hold, valid, th, cr, sdo};
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            if (printed < PRINT_LIMIT) begin
                $display("UNKNOWN %0t ps [%s]: tap %b rst %b hold %b valid %b th %h cr %h sdo %b",
                         $time, scenario, tap, rst, hold, valid, th, cr, sdo);
                printed++;
            end
        end
        if (tap === 1'b1) taps_seen++;
    endtask

    always @(clk) if (checking) begin
        #SAMPLE_PS;
        if (checking) sample_outputs();
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ps [%s]: %s", $time, scenario, message);
    endtask

    // Check HOLD from each reset to the first frame's reset slot
    //
    // No frame runs before the first reset slot, so HOLD must rise exactly
    // once before it, one half-slot ahead of RST.
    int  resets = 0;
    int  holds_checked = 0;
    int  hold_rises = 0;
    time hold_rise_ps = 0;
    bit  first_frame = 1'b0;

    always @(negedge rst_n) begin
        resets++;
        hold_rises = 0;
        first_frame = 1'b1;
    end

    always @(posedge hold) if (rst_n === 1'b1 && first_frame) begin
        hold_rises++;
        hold_rise_ps = $time;
    end

    always @(posedge rst) if (rst_n === 1'b1 && first_frame) begin
        first_frame = 1'b0;
        holds_checked++;
        if (hold_rises != 1 || hold !== 1'b1 || $time - hold_rise_ps != HALF_PS)
            fail($sformatf("HOLD rose %0d times after reset, last %0d ps before the first RST, expected once %0d ps before",
                           hold_rises, $time - hold_rise_ps, HALF_PS));
    end

    // Drive the inputs unknown, as before a reset
    task automatic unknown_inputs;
        load = 1'bx;
        sdi = 1'bx;
        run = 1'bx;
    endtask

    // Assert rst_n between edges and check the outputs at once, before any clock edge
    task automatic assert_reset;
        rst_n = 1'b0;
        #1;
        sample_outputs();
        load = 1'b0;
        run = 1'b0;
    endtask

    // Shift a table in from a seed while run stays low
    task automatic load_table(input int seed);
        logic [31:0] state;
        state = 32'h2545_F491 ^ seed;
        @(posedge clk);
        #LAUNCH_PS;
        load = 1'b1;
        repeat (TAPS * WORD) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            sdi = state[4];
            @(posedge clk);
            #LAUNCH_PS;
        end
        load = 1'b0;
        sdi = 1'bx;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #LAUNCH_PS;
    endtask

    initial begin
        int taps_before;

        // The clock runs with every input and the whole table unknown, then stops low
        scenario = "a: reset with the clock stopped";
        $display("sequencer_reset: %s", scenario);
        clock_on = 1'b1;
        #(20 * HALF_PS + HALF_PS / 2);
        clock_on = 1'b0;
        #(3 * HALF_PS);
        if (clk !== 1'b0) fail("the clock did not stop low");
        assert_reset();
        #(10 * HALF_PS);
        sample_outputs();
        clock_on = 1'b1;
        #(4 * HALF_PS + LAUNCH_PS);
        rst_n = 1'b1;
        checking = 1'b1;
        cycles(3 * SLOTS);
        if (taps_seen != 0) fail($sformatf("%0d TAP samples before any table was loaded", taps_seen));

        // Run raised with no table, then a table loaded and run
        scenario = "b: run on a table loaded after reset";
        $display("sequencer_reset: %s", scenario);
        run = 1'b1;
        cycles(2 * SLOTS);
        if (taps_seen != 0) fail($sformatf("%0d TAP samples before any table was loaded", taps_seen));
        load_table(1);
        cycles(3 * SLOTS);
        if (taps_seen == 0) fail("no TAP after a table was loaded with run high");

        // Unknown inputs while running, then a reset in the middle of a frame
        scenario = "c: reset in a running frame with unknown inputs";
        $display("sequencer_reset: %s", scenario);
        checking = 1'b0;
        for (int position = 0; position < SLOTS; position += 16) begin
            cycles(position);
            #(HALF_PS / 3);
            unknown_inputs();
            #(HALF_PS);
            assert_reset();
            cycles(2);
            rst_n = 1'b1;
            checking = 1'b1;
            cycles(2 * SLOTS);
            taps_before = taps_seen;
            run = 1'b1;
            cycles(2 * SLOTS);
            if (taps_seen != taps_before) fail("TAP on the table that the reset cleared");
            load_table(10 + position);
            cycles(2 * SLOTS);
            checking = 1'b0;
        end

        // Reset released a few ps before and after a rising edge
        scenario = "d: reset released next to an edge";
        $display("sequencer_reset: %s", scenario);
        for (int offset = -30; offset <= 30; offset += 15) begin
            unknown_inputs();
            #(HALF_PS / 2);
            assert_reset();
            @(negedge clk);
            #(HALF_PS + offset);
            rst_n = 1'b1;
            checking = 1'b1;
            load_table(20 + offset);
            run = 1'b1;
            cycles(3 * SLOTS);
            checking = 1'b0;
        end

        $display("sequencer_reset: %0d samples after reset, %0d with TAP high, HOLD checked after %0d of %0d resets",
                 samples, taps_seen, holds_checked, resets);
        if (samples < 1000) fail($sformatf("only %0d samples", samples));
        if (resets == 0 || holds_checked != resets)
            fail($sformatf("HOLD checked after %0d of %0d resets", holds_checked, resets));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
