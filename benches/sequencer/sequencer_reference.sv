// Sequencer slot reference

`timescale 1ps/1ps

module sequencer_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        sdi,
    input  logic        run,
    input  int          loaded_table,
    output bit          active = 1'b0,
    output int          half = 0,
    output int          frame = 0,
    output bit          loaded = 1'b0,
    output bit          expect_tap = 1'b0,
    output bit          expect_rst = 1'b0,
    output bit          expect_hold = 1'b0,
    output bit          expect_valid = 1'b0,
    output bit          valid_open = 1'b0,
    output logic [15:0] expect_bus = '0,
    output int          frame_table = -1,
    output int          phase_errors = 0
);

    localparam int TAPS = 32;
    localparam int WORD = 9;
    localparam int BITS = TAPS * WORD;
    localparam int SLOTS = 65;
    localparam int HALVES = 2 * SLOTS;

    // The sequencer leaves reset on the second rising edge after rst_n rises
    // (an edge at the very instant of the release is never used). The
    // reference calls that edge half-slot 0, so the next rising edge is
    // half-slot 2.
    localparam int SYNC_EDGES = 2;

    // Slot state
    int              sync_edges = SYNC_EDGES;
    logic [BITS-1:0] chain = '0;
    logic [8:0]      prefetch = '0;
    bit              accepted_next = 1'b0;
    bit              accepted = 1'b0;
    bit              clean = 1'b0;

    // The bench tags each table it has loaded whole (loaded_table, -1 while
    // there is none), and frame_table gives the tag that the running frame
    // was accepted on.
    int              next_table = -1;

    function automatic logic [15:0] bus(input logic [8:0] word);
        return word[8] ? {word[7:0], 8'h00} : {8'h00, word[7:0]};
    endfunction

    function automatic logic [8:0] chain_word(input int index);
        return chain[BITS - 1 - WORD * index -: WORD];
    endfunction

    // Clear on reset
    always @(negedge rst_n) begin
        active = 1'b1;
        sync_edges = 0;
        half = 1;
        frame = 0;
        chain = '0;
        prefetch = '0;
        loaded = 1'b0;
        accepted_next = 1'b0;
        accepted = 1'b0;
        clean = 1'b0;
        expect_tap = 1'b0;
        expect_rst = 1'b0;
        expect_hold = 1'b0;
        expect_valid = 1'b0;
        valid_open = 1'b0;
        expect_bus = '0;
    end

    always @(posedge clk) if (active && rst_n && sync_edges < SYNC_EDGES) begin
        sync_edges++;
        if (sync_edges == SYNC_EDGES) half = 0;
    end else if (active && rst_n) begin
        half = (half + 1) % HALVES;
        if (half % 2 != 0) phase_errors++;

        // Open a new frame
        if (half == 0) begin
            frame++;
            accepted = accepted_next;
            clean = 1'b1;
            frame_table = next_table;
        end

        // Track load over the frame
        if (half <= 126 && load) clean = 1'b0;

        // Accept the next frame on entering the reset slot
        if (half == 128) begin
            accepted_next = run && !load && loaded;
            next_table = loaded_table;
        end

        expect_tap = half < 128 && half % 4 == 0 && accepted && !load;
        expect_rst = half == 128;

        // Prefetch from the table as it stood before this edge
        if (half % 4 == 2 && half <= 122) prefetch = chain_word(half / 4 + 1);
        if (half == 128) prefetch = chain_word(0);

        // Shift the table
        if (load === 1'b1) begin
            chain = {chain[BITS-2:0], sdi};
            loaded = 1'b1;
        end

        // End the hold
        if (half == 64) begin
            expect_hold = 1'b0;
            expect_valid = 1'b0;
            valid_open = 1'b0;
        end
    end

    always @(negedge clk) if (active && rst_n && sync_edges == SYNC_EDGES) begin
        half = (half + 1) % HALVES;
        if (half % 2 != 1) phase_errors++;

        if ((half % 4 == 3 && half <= 123) || half == 129) expect_bus = bus(prefetch);
        if (half == 129) expect_rst = 1'b0;

        // Start the hold and mark it
        //
        // When load rises between the last tap edge (126) and HOLD (127), the
        // frame's taps were not disturbed, so either VALID value is accepted.
        if (half == 127) begin
            expect_hold = 1'b1;
            expect_valid = accepted && clean && !load;
            valid_open = accepted && clean && load;
        end
    end

endmodule
