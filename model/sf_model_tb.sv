// screenfilter model frame bench

`timescale 1ps/1fs

module sf_model_tb;

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int MAX_FRAMES = 256;
    localparam real SLOT_PS = 2000.0;
    localparam real LOAD_HALF_PS = 10.0;
    localparam real INPUT_STEP_PS = 10.0;
    localparam real FULL_SCALE_V = 0.1;
    // Sample 20 ns after HOLD rises, as the transistor benches do
    localparam real SAMPLE_DELAY_PS = 20000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       sdi = 1'b0;
    logic       run = 1'b0;
    logic       tap, rst, hold, valid, sdo;
    logic [7:0] th, cr;
    real        vin = 0.0;
    real        held;

    logic [8:0] words [TAPS];
    real        tone_hz [MAX_FRAMES];
    real        tone_deg [MAX_FRAMES];
    int         frames;
    int         frame = -1;
    int         sampled = 0;
    logic       running = 1'b0;
    real        frame_start_ps = 0.0;
    int         out;

    sf_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    sf_model model (.tap(tap), .rst(rst), .hold(hold), .th(th), .cr(cr), .vin(vin), .held(held));

    // Read the table and the frame plan: one 'frequency_hz phase_deg' line per frame
    task automatic read_inputs;
        string table_path, plan_path, out_path, line;
        int fd, fields;
        real freq, phase;
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model_tb: no +table=FILE");
        if (!$value$plusargs("plan=%s", plan_path)) $fatal(1, "model_tb: no +plan=FILE");
        if (!$value$plusargs("samples=%s", out_path)) $fatal(1, "model_tb: no +samples=FILE");
        for (int i = 0; i < TAPS; i++) words[i] = 'x;
        $readmemh(table_path, words);
        for (int i = 0; i < TAPS; i++)
            if ($isunknown(words[i])) $fatal(1, "model_tb: %s has no word %0d", table_path, i);
        fd = $fopen(plan_path, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", plan_path);
        frames = 0;
        while ($fgets(line, fd) != 0) begin
            fields = $sscanf(line, "%f %f", freq, phase);
            if (fields <= 0) continue;
            if (fields != 2 || freq < 0 || frames == MAX_FRAMES) $fatal(1, "model_tb: bad plan line '%s'", line);
            tone_hz[frames] = freq;
            tone_deg[frames] = phase;
            frames++;
        end
        $fclose(fd);
        if (frames == 0) $fatal(1, "model_tb: %s holds no frame", plan_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        $display("model_tb: %0d frames from %s, table %s", frames, plan_path, table_path);
    endtask

    task automatic load_edge;
        #(LOAD_HALF_PS) clk = 1'b1;
        #(LOAD_HALF_PS) clk = 1'b0;
    endtask

    // Load the table serially on a fast clock, then run at 500 MHz
    initial begin
        read_inputs();
        #(LOAD_HALF_PS) rst_n = 1'b0;
        #(LOAD_HALF_PS) rst_n = 1'b1;
        repeat (4) load_edge();
        load = 1'b1;
        for (int word = 0; word < TAPS; word++) begin
            for (int bit_index = WORD - 1; bit_index >= 0; bit_index--) begin
                sdi = words[word][bit_index];
                load_edge();
            end
        end
        load = 1'b0;
        sdi = 1'b0;
        run = 1'b1;
        load_edge();
        running = 1'b1;
        forever begin
            #(SLOT_PS / 2) clk = 1'b1;
            #(SLOT_PS / 2) clk = 1'b0;
        end
    end

    // Change the tone as the reset slot opens; the frame starts one slot later
    always @(posedge rst) begin
        if (running) begin
            frame++;
            frame_start_ps = $realtime + SLOT_PS;
        end
    end

    // Drive the input in small steps
    initial begin
        real phase;
        forever begin
            #(INPUT_STEP_PS);
            if (running && frame >= 0 && frame < frames && tone_hz[frame] > 0) begin
                phase = 2.0 * 3.141592653589793 * tone_hz[frame] * ($realtime - frame_start_ps) * 1e-12
                        + tone_deg[frame] * 3.141592653589793 / 180.0;
                vin = FULL_SCALE_V * $cos(phase);
            end else begin
                vin = 0.0;
            end
        end
    end

    // Sample each frame's held value after HOLD rises
    always @(posedge hold) begin
        int index;
        if (running && frame >= 0 && frame < frames) begin
            index = frame;
            #(SAMPLE_DELAY_PS);
            $fdisplay(out, "%0d %.9e %0d", index, held, valid);
            sampled++;
            if (sampled == frames) begin
                $fclose(out);
                $display("model_tb: %0d frames sampled at %0t", frames, $time);
                $finish;
            end
        end
    end

endmodule
