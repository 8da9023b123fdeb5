// Sequencer co-simulation wrapper

`timescale 1ps/1fs

module sequencer_cosim (
    input  wire [0:0]  in,
    output wire [21:0] out
);

    localparam int TAPS = 32;
    localparam int WORD = 9;
    // The sequencer leaves reset on the second edge after rst_n rises, and its
    // counter must sit in slot 63 at hand-over, so that the first bench clock
    // edge opens the reset slot of frame 0.
    localparam int SYNC_EDGES = 2;
    localparam int FAST_EDGES = SYNC_EDGES + 63 + 4 * 65;
    localparam int FAST_HALF_PS = 1;

    logic [8:0] table_words [TAPS];
    logic       fast_clk = 1'b0;
    logic       fast_phase = 1'b1;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       sdi = 1'b0;
    logic       run = 1'b0;
    logic       table_error = 1'b0;
    logic       seq_clk;
    logic       tap, rst, hold, valid, sdo;
    logic [7:0] th, cr;
    string      table_path;

    assign seq_clk = fast_phase ? fast_clk : in[0];

    sf_sequencer dut (
        .clk(seq_clk), .rst_n(rst_n), .load(load), .sdi(sdi), .run(run),
        .tap(tap), .rst(rst), .hold(hold), .valid(valid),
        .th(th), .cr(cr), .sdo(sdo)
    );

    // Keep the bench quiet until the analog run starts
    assign out = fast_phase ? 22'd0 : {table_error, sdo, valid, hold, rst, tap, cr, th};

    task automatic fast_edge;
        #(FAST_HALF_PS) fast_clk = 1'b1;
        #(FAST_HALF_PS) fast_clk = 1'b0;
    endtask

    initial begin
        int edges;
        int errors;

        // Read the table
        for (int i = 0; i < TAPS; i++) table_words[i] = 'x;
        if (!$value$plusargs("table%s", table_path)) table_path = "taps.hex";
        $readmemh(table_path, table_words);
        $display("cosim: table %s", table_path);

        // Pulse the reset
        #(FAST_HALF_PS) rst_n = 1'b0;
        #(FAST_HALF_PS) rst_n = 1'b1;
        edges = 0;
        repeat (SYNC_EDGES) begin
            fast_edge();
            edges++;
        end

        // Shift the table in, word 0 and its sign bit first
        load = 1'b1;
        for (int word = 0; word < TAPS; word++) begin
            for (int bit_index = WORD - 1; bit_index >= 0; bit_index--) begin
                sdi = table_words[word][bit_index];
                fast_edge();
                edges++;
            end
        end
        load = 1'b0;
        sdi = 1'b0;
        run = 1'b1;

        // Step on to slot 63
        while (edges < FAST_EDGES) begin
            fast_edge();
            edges++;
        end

        // Compare the loaded register with the table
        errors = 0;
        for (int i = 0; i < TAPS; i++) begin
            if ($isunknown(table_words[i]) || $isunknown(dut.taps[i]) || dut.taps[i] !== table_words[i]) begin
                $display("cosim: TABLE MISMATCH at word %0d: loaded %h, table %h", i, dut.taps[i], table_words[i]);
                errors++;
            end
        end
        if (dut.slot !== 7'd63) begin
            $display("cosim: SLOT ERROR, counter at %0d at hand-over", dut.slot);
            errors++;
        end
        table_error = errors != 0;
        if (errors == 0) $display("cosim: TABLE OK, %0d words loaded", TAPS);
        fast_phase = 1'b0;
    end

    // Flag unknown outputs during the run
    always @(out) begin
        if (!fast_phase && $isunknown(out)) begin
            $display("cosim: UNKNOWN OUTPUT %b at %0t", out, $time);
            table_error = 1'b1;
        end
    end

endmodule
