// Sequencer bench around the real-number model

`timescale 1ps/1fs

module sequencer_model_tb;

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int BITS = TAPS * WORD;
    localparam int SLOTS = 65;
    localparam int HALVES = 2 * SLOTS;
    localparam int HALF_PS = 1000;
    localparam int FAST_HALF_PS = 20;
    localparam int INPUT_STEP_PS = 10;
    localparam int TABLES = 2;
    localparam int FRAMES_PER_LOAD = 3;
    localparam int MAX_TONES = 32;
    localparam int PRINT_LIMIT = 200;
    localparam real FULL_SCALE_V = 0.1;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       sdi = 1'bx;
    logic       run = 1'b0;
    logic       tap, rst, hold, valid, sdo;
    logic [7:0] th, cr;
    real        vin = 0.0;
    real        held;

    sf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    sf_model model (.tap(tap), .rst(rst), .hold(hold), .th(th), .cr(cr), .vin(vin), .held(held));

    // Bench clock, fast while no tap can conduct
    //
    // The model integrates in real time, so loads and idle frames run on a
    // 25 GHz clock to save simulation time. The slot reference counts edges,
    // not time, and every output is sampled in the middle of its half-slot.
    int half_ps = HALF_PS;

    always begin
        #(half_ps) clk = ~clk;
    end

    // Tables and the tap tool's response to each tone
    logic [8:0] tables [TABLES][TAPS];
    logic [8:0] words [TAPS];
    int         tones = 0;
    real        tone_hz [MAX_TONES];
    real        response_re [TABLES][MAX_TONES];
    real        response_im [TABLES][MAX_TONES];
    real        window_delay_ps;
    real        tolerance_v;
    int         positions;

    // Read the tables, the tone responses and the bench constants
    task automatic read_inputs;
        string path, line, name;
        int fd, fields, table_index, number;
        real freq, re, im;

        for (int t = 0; t < TABLES; t++) begin
            name = t == 0 ? "lowpass" : "bandpass";
            if (!$value$plusargs({name, "=%s"}, path)) $fatal(1, "sequencer_model: no +%s=FILE", name);
            for (int i = 0; i < TAPS; i++) words[i] = 'x;
            $readmemh(path, words);
            for (int i = 0; i < TAPS; i++) begin
                if ($isunknown(words[i])) $fatal(1, "sequencer_model: %s has no word %0d", path, i);
                tables[t][i] = words[i];
            end
        end

        if (!$value$plusargs("response=%s", path)) $fatal(1, "sequencer_model: no +response=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "sequencer_model: cannot open %s", path);
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%d %f %f %f", table_index, freq, re, im);
            if (fields != 4 || table_index < 0 || table_index >= TABLES)
                $fatal(1, "sequencer_model: %s:%0d: expected 'table frequency_hz real imaginary'", path, number);
            if (table_index == 0) begin
                if (tones >= MAX_TONES) $fatal(1, "sequencer_model: %s: more than %0d tones", path, MAX_TONES);
                tone_hz[tones] = freq;
                tones++;
            end
            if (tone_index(freq) < 0) $fatal(1, "sequencer_model: %s:%0d: tone %g Hz not given for table 0", path, number, freq);
            response_re[table_index][tone_index(freq)] = re;
            response_im[table_index][tone_index(freq)] = im;
        end
        $fclose(fd);
        if (tones == 0) $fatal(1, "sequencer_model: %s holds no tone", path);

        if (!$value$plusargs("window_delay_ps=%f", window_delay_ps)) $fatal(1, "sequencer_model: no +window_delay_ps=");
        if (!$value$plusargs("tolerance_mv=%f", tolerance_v)) $fatal(1, "sequencer_model: no +tolerance_mv=");
        if (!$value$plusargs("positions=%d", positions)) positions = SLOTS;
        if (positions < 1 || positions > SLOTS) $fatal(1, "sequencer_model: +positions=%0d outside 1 to %0d", positions, SLOTS);
        tolerance_v = tolerance_v * 1e-3;
        $display("sequencer_model: %0d tones per table, held samples within %.3f mV", tones, tolerance_v * 1e3);
    endtask

    function automatic int tone_index(input real freq);
        for (int k = 0; k < tones; k++) if (tone_hz[k] == freq) return k;
        return -1;
    endfunction

    // Input tone, one for each load and the frames after it
    int  tone = 0;
    real tone_start_ps = 0.0;

    always #INPUT_STEP_PS
        vin = FULL_SCALE_V * $cos(2.0 * PI * tone_hz[tone] * ($realtime - tone_start_ps) * 1e-12);

    // Expected outputs per half-slot
    //
    // The bench tags each table it loads with its index while the table is
    // whole, and the reference hands the tag on to the frames run on it.
    bit          active;
    int          half;
    int          frame;
    bit          loaded;
    bit          expect_tap, expect_rst, expect_hold, expect_valid, valid_open;
    logic [15:0] expect_bus;
    int          loaded_table = -1;
    int          frame_table;
    real         frame_phase = 0.0;

    sequencer_reference reference (.*, .phase_errors());

    // Counters and reporting
    int    failures = 0;
    int    unknown_outputs = 0;
    int    printed = 0;
    int    samples = 0;
    int    held_checked = 0;
    int    held_failures = 0;
    real   held_worst_v = 0.0;
    string scenario = "none";

    task automatic fail(input string message);
        failures++;
        if (printed < PRINT_LIMIT) begin
            $display("FAIL %0t ps [%s] frame %0d half-slot %0d: %s", $time, scenario, frame, half, message);
            printed++;
        end
    endtask

    // Drop the tag on reset
    always @(negedge rst_n) loaded_table = -1;

    // Take the tone's phase as each frame opens, where tap 0's window starts
    always @(frame) frame_phase = 2.0 * PI * tone_hz[tone] * ($realtime + window_delay_ps - tone_start_ps) * 1e-12;

    // Compare the outputs in the middle of every half-slot
    logic [20:0] outputs;

    always @(clk) if (active) begin
        #(half_ps / 2);
        samples++;
        outputs = {tap, rst, hold, valid, th, cr, sdo};
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            fail($sformatf("unknown output: tap %b rst %b hold %b valid %b th %h cr %h", tap, rst, hold, valid, th, cr));
        end
        if (tap !== expect_tap) fail($sformatf("TAP %b, expected %b", tap, expect_tap));
        if (rst !== expect_rst) fail($sformatf("RST %b, expected %b", rst, expect_rst));
        if (hold !== expect_hold) fail($sformatf("HOLD %b, expected %b", hold, expect_hold));
        if (!valid_open && valid !== expect_valid) fail($sformatf("VALID %b, expected %b", valid, expect_valid));
        if ({cr, th} !== expect_bus)
            fail($sformatf("TH %h CR %h, expected TH %h CR %h", th, cr, expect_bus[7:0], expect_bus[15:8]));

        // Check the held sample of every VALID frame run on a whole table
        if (half == 127 && valid === 1'b1 && frame_table >= 0) check_held();
    end

    task automatic check_held;
        real expected, error;
        expected = FULL_SCALE_V * (response_re[frame_table][tone] * $cos(frame_phase)
                                   - response_im[frame_table][tone] * $sin(frame_phase));
        error = held - expected;
        if (error < 0) error = -error;
        if (error > held_worst_v) held_worst_v = error;
        held_checked++;
        $display("sequencer_model: held %9.4f mV, tool %9.4f mV, table %0d, %7.3f MHz", held * 1e3, expected * 1e3,
                 frame_table, tone_hz[tone] * 1e-6);
        if (!(error <= tolerance_v)) held_failures++;
        if (!(error <= tolerance_v))
            fail($sformatf("held %.4f mV, expected %.4f mV (table %0d, %.4g MHz)", held * 1e3, expected * 1e3,
                           frame_table, tone_hz[tone] * 1e-6));
    endtask

    // Stimulus
    int slot_now;

    task automatic next_edge;
        @(posedge clk);
        #(half_ps / 5);
        slot_now = half / 2;
    endtask

    task automatic to_slot(input int slot);
        do next_edge(); while (slot_now != slot);
    endtask

    task automatic frames(input int count);
        repeat (count * SLOTS) next_edge();
    endtask

    // Shift a table in so that load falls after the edge that opens end_slot
    task automatic load_table(input int table_index, input int end_slot);
        to_slot(((end_slot - BITS) % SLOTS + SLOTS) % SLOTS);
        load = 1'b1;
        loaded_table = -1;
        for (int i = 0; i < TAPS; i++) begin
            for (int b = WORD - 1; b >= 0; b--) begin
                sdi = tables[table_index][i][b];
                next_edge();
            end
        end
        load = 1'b0;
        sdi = 1'bx;
        loaded_table = table_index;
        if (slot_now != end_slot) fail($sformatf("load ended at slot %0d, meant %0d", slot_now, end_slot));
    endtask

    // Run fast up to the last edge before a reset slot, then raise run and run frames back to back at speed
    //
    // Run falls after the last frame's HOLD, before the reset slot that would
    // accept another. The clock is switched in the middle of a half-slot, so
    // the half-slot under way keeps the length that it started with.
    task automatic run_frames(input int count);
        int edges;
        edges = 0;
        do begin
            next_edge();
            edges++;
        end while (!(half == 126 && !load && loaded && loaded_table >= 0) && edges < 3 * HALVES);
        run = 1'b1;
        half_ps = HALF_PS;
        repeat (count) to_slot(63);
        @(negedge clk);
        #(HALF_PS * 7 / 10);
        run = 1'b0;
        half_ps = FAST_HALF_PS;
    endtask

    initial begin
        int checked_before;

        read_inputs();

        scenario = "reset";
        $display("sequencer_model: %s", scenario);
        #(3 * HALF_PS + HALF_PS / 5);
        rst_n = 1'b0;
        #(4 * HALF_PS);
        rst_n = 1'b1;
        frames(2);
        half_ps = FAST_HALF_PS;

        // Each load gets its own tone, which runs on through the frames after it
        scenario = "loads ending at every slot";
        $display("sequencer_model: %s", scenario);
        for (int position = 0; position < positions; position++) begin
            checked_before = held_checked;
            tone = position % tones;
            tone_start_ps = $realtime;
            load_table(position % TABLES, position);
            run_frames(FRAMES_PER_LOAD);
            if (held_checked - checked_before != FRAMES_PER_LOAD)
                fail($sformatf("%0d held samples checked after the load that ended at slot %0d, %0d frames run",
                               held_checked - checked_before, position, FRAMES_PER_LOAD));
            if (position % 16 == 15)
                $display("sequencer_model: loads ended at slots 0 to %0d, %0d held samples, worst error %.4f mV, %0d failures",
                         position, held_checked, held_worst_v * 1e3, failures);
        end

        scenario = "run low";
        $display("sequencer_model: %s", scenario);
        run = 1'b0;
        frames(3);
        half_ps = HALF_PS;
        frames(1);

        $display("sequencer_model: %0d half-slots compared, %0d held samples checked, worst error %.4f mV",
                 samples, held_checked, held_worst_v * 1e3);
        if (held_checked != FRAMES_PER_LOAD * positions)
            fail($sformatf("%0d held samples checked, %0d loads of %0d frames", held_checked, positions, FRAMES_PER_LOAD));
        $display("held_worst_mv = %.4f", held_worst_v * 1e3);
        $display("held_failures = %0d", held_failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
