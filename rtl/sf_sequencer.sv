// screenfilter tap sequencer

module sf_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       sdi,
    input  logic       run,
    output logic       tap,
    output logic       rst,
    output logic       hold,
    output logic       valid,
    output logic [7:0] th,
    output logic [7:0] cr,
    output logic       sdo
);

    localparam int TAPS = 32;
    localparam int LAST_SLOT = 64;
    localparam int HOLD_SLOT = 63;
    localparam int HOLD_END_SLOT = 32;
    localparam int LANES = 4;
    localparam int LANE_BITS = 8 / LANES;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       reset_fall_n;
    logic [8:0] taps [TAPS];
    logic       shift_clk;
    logic [LANES-1:0] stage_clk;
    logic       mark_clk;
    logic [6:0] slot;
    logic [6:0] next_slot;
    logic       stage_enable;
    logic       mark_enable;
    logic [4:0] next_index;
    logic       table_loaded;
    logic       frame_active;
    logic       frame_dirty;
    logic       frame_clean;
    logic       frame_good;
    logic       tap_q;
    logic       reset_rise;
    logic       reset_fall;
    logic       hold_mark;
    logic       hold_early;
    logic       hold_late;
    logic       valid_mark;
    logic       valid_early;
    logic       valid_late;
    logic [7:0] th_q;
    logic [7:0] cr_q;

    // Synchronise the reset release
    //
    // Every flop is cleared at once through rst_n but leaves reset on a clock
    // edge: the rising-edge flops two edges after rst_n rises, the falling-edge
    // flops half a cycle later, so each reset net has a whole cycle to settle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) reset_fall_n <= 1'b0;
        else          reset_fall_n <= 1'b1;
    end

    // Gate the shift clock
    sf_clock_gate shift_gate (.clk(clk), .enable(load), .gclk(shift_clk));

    // Shift the tap table, word 0 first and most significant bit first
    //
    // The shift clock is stopped during reset, so this register keeps an
    // asynchronous clear.
    always_ff @(posedge shift_clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < TAPS; i++) taps[i] <= '0;
        end else begin
            for (int i = 0; i < TAPS - 1; i++) taps[i] <= {taps[i][7:0], taps[i+1][8]};
            taps[TAPS-1] <= {taps[TAPS-1][7:0], sdi};
        end
    end

    assign sdo = taps[0][8];

    // Count slots
    //
    // A counter upset past the reset slot returns to slot 0 on the next edge.
    assign next_slot = (slot >= LAST_SLOT) ? 7'd0 : slot + 7'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) slot <= 7'd0;
        else          slot <= next_slot;
    end

    // Enable the staging and mark clocks one clock ahead
    //
    // Tap i+1 is staged on entering slot 2i+1 and tap 0 on entering the reset
    // slot, so the staging enable is set on entering slots 2i and 63. The marks
    // below only change on entering slots 0, 32, 63 and 64. Both enables follow
    // the counter alone. The staging enable leaves reset set, so that the first
    // edge after reset stages tap 1 as in slot 0 of a frame. The mark enable
    // leaves reset clear, so that the first edge after reset does not start
    // HOLD's second half with no frame before it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stage_enable <= 1'b1;
            mark_enable  <= 1'b0;
        end else begin
            stage_enable <= (!next_slot[0] && next_slot <= 7'd60) || next_slot == HOLD_SLOT;
            mark_enable  <= next_slot == HOLD_END_SLOT - 1 || next_slot >= HOLD_SLOT - 1;
        end
    end

    sf_clock_gate mark_gate (.clk(clk), .enable(mark_enable), .gclk(mark_clk));

    // Point the index at the tap after the one being staged
    //
    // The index is rebuilt from the counter at every staging edge: tap i+2 on
    // entering slot 2i+1 and tap 1 on entering the reset slot.
    assign next_index = next_slot == LAST_SLOT ? 5'd1 : next_slot[5:1] + 5'd2;

    // Stage in lanes of two code bits each
    //
    // Each lane has its own clock gate, index, tree, staging register, sign
    // flags and TH/CR bits, so that each select and flag net carries a quarter
    // of the loads. The separate gates keep synthesis from merging the copies.
    // Within a lane the index, staging register and TH/CR launch and capture
    // on one clock tree.
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        localparam int LOW = LANE_BITS * lane;

        logic [LANE_BITS:0] lane_taps [TAPS];
        logic [4:0] tap_index;
        logic [1:0] leaf_select;
        logic [1:0] branch_select;
        logic       root_select;
        (* keep *) logic [LANE_BITS:0] leaf_word [8];
        (* keep *) logic [LANE_BITS:0] branch_word [2];
        logic [LANE_BITS:0] chosen_word;
        logic [LANE_BITS-1:0] staged_code;
        logic       staged_to_th;
        logic       staged_to_cr;

        sf_clock_gate stage_gate (.clk(clk), .enable(stage_enable), .gclk(stage_clk[lane]));

        always_ff @(posedge stage_clk[lane] or negedge reset_n) begin
            if (!reset_n) tap_index <= 5'd1;
            else          tap_index <= next_index;
        end

        // Select through a tree with the fast index bits at its root
        //
        // Bit 0 of the index changes every tap and switches the root
        // multiplexers only, while the leaves and their wide select nets follow
        // bits 4 and 3. The levels are kept nets to hold synthesis to this order.
        assign {leaf_select, branch_select, root_select} = tap_index;

        for (genvar i = 0; i < TAPS; i++) begin : words
            assign lane_taps[i] = {taps[i][8], taps[i][LOW +: LANE_BITS]};
        end

        always_comb begin
            for (int i = 0; i < 8; i++) leaf_word[i] = lane_taps[{leaf_select, 3'(i)}];
            for (int i = 0; i < 2; i++) branch_word[i] = leaf_word[{branch_select, 1'(i)}];
            chosen_word = branch_word[root_select];
        end

        // Stage the chosen code bits with the sign as one flag for each output
        always_ff @(posedge stage_clk[lane] or negedge reset_n) begin
            if (!reset_n) begin
                staged_code  <= '0;
                staged_to_th <= 1'b1;
                staged_to_cr <= 1'b0;
            end else begin
                staged_code  <= chosen_word[LANE_BITS-1:0];
                staged_to_th <= !chosen_word[LANE_BITS];
                staged_to_cr <= chosen_word[LANE_BITS];
            end
        end

        // Load TH/CR on the falling edge of the lane's staging clock
        //
        // The staging clock pulses only on the rising edges that stage a word,
        // so TH/CR take each new word half a clock later and never change while
        // TAP is high.
        always_ff @(negedge stage_clk[lane] or negedge reset_fall_n) begin
            if (!reset_fall_n) begin
                th_q[LOW +: LANE_BITS] <= '0;
                cr_q[LOW +: LANE_BITS] <= '0;
            end else begin
                th_q[LOW +: LANE_BITS] <= staged_to_th ? staged_code : '0;
                cr_q[LOW +: LANE_BITS] <= staged_to_cr ? staged_code : '0;
            end
        end
    end

    // Note a load since reset
    //
    // The reset clears the tap register, so no frame may start on the cleared
    // table until a new one has been shifted in.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)  table_loaded <= 1'b0;
        else if (load) table_loaded <= 1'b1;
    end

    // Accept run on entering the reset slot, where tap 0 is staged
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame_active <= 1'b0;
            frame_dirty  <= 1'b0;
        end else if (next_slot == LAST_SLOT) begin
            frame_active <= run && !load && table_loaded;
            frame_dirty  <= 1'b0;
        end else if (load) begin
            frame_dirty  <= 1'b1;
        end
    end

    // Open each tap slot for one clock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) tap_q <= 1'b0;
        else          tap_q <= frame_active && !load && !next_slot[0] && next_slot < LAST_SLOT;
    end

    assign tap = tap_q;

    // Decode the reset pulse, HOLD and VALID on rising edges of the mark clock
    //
    // HOLD runs from half-slot 127 to half-slot 64 of the next frame. Its start
    // is marked here and copied on the falling edge; its end is a rising-edge
    // flop of its own. VALID follows the same two flops, gated by the frame's
    // verdict, which is taken on entering slot 63.
    assign frame_clean = frame_active && !frame_dirty && !load;

    always_ff @(posedge mark_clk or negedge reset_n) begin
        if (!reset_n) begin
            reset_rise  <= 1'b0;
            hold_mark   <= 1'b0;
            hold_early  <= 1'b0;
            frame_good  <= 1'b0;
            valid_mark  <= 1'b0;
            valid_early <= 1'b0;
        end else begin
            reset_rise  <= next_slot == LAST_SLOT;
            hold_mark   <= next_slot == HOLD_SLOT || next_slot == LAST_SLOT;
            hold_early  <= next_slot < HOLD_END_SLOT;
            if (next_slot == HOLD_SLOT) frame_good <= frame_clean;
            valid_mark  <= next_slot == HOLD_SLOT ? frame_clean : next_slot == LAST_SLOT && frame_good;
            valid_early <= next_slot < HOLD_END_SLOT && frame_good;
        end
    end

    // Copy the marks on the falling edge of the mark clock
    always_ff @(negedge mark_clk or negedge reset_fall_n) begin
        if (!reset_fall_n) begin
            reset_fall <= 1'b0;
            hold_late  <= 1'b0;
            valid_late <= 1'b0;
        end else begin
            reset_fall <= reset_rise;
            hold_late  <= hold_mark;
            valid_late <= valid_mark;
        end
    end

    assign th    = th_q;
    assign cr    = cr_q;
    assign rst   = reset_rise && !reset_fall;
    assign hold  = hold_late || hold_early;
    assign valid = valid_late || valid_early;

endmodule
