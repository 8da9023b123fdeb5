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

    logic [8:0] taps [TAPS];
    logic       shift_clk;
    logic [6:0] slot;
    logic [6:0] next_slot;
    logic [TAPS-1:0] pointer;
    logic [8:0] staged;
    logic [8:0] selected;
    logic       table_loaded;
    logic       frame_active;
    logic       frame_dirty;
    logic       frame_good;
    logic       tap_q;
    logic       reset_rise;
    logic       reset_fall;
    logic       hold_rise;
    logic       hold_early;
    logic [7:0] th_q;
    logic [7:0] cr_q;

    // Gate the shift clock
    sf_clock_gate shift_gate (.clk(clk), .enable(load), .gclk(shift_clk));

    // Shift the tap table, word 0 first and most significant bit first
    always_ff @(posedge shift_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < TAPS; i++) taps[i] <= '0;
        end else begin
            for (int i = 0; i < TAPS - 1; i++) taps[i] <= {taps[i][7:0], taps[i+1][8]};
            taps[TAPS-1] <= {taps[TAPS-1][7:0], sdi};
        end
    end

    assign sdo = taps[0][8];

    // Count slots
    assign next_slot = (slot == LAST_SLOT) ? 7'd0 : slot + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) slot <= 7'd0;
        else        slot <= next_slot;
    end

    // Select the next tap from the one-hot pointer
    always_comb begin
        selected = '0;
        for (int i = 0; i < TAPS; i++) selected |= taps[i] & {9{pointer[i]}};
    end

    // Stage tap i+1 during tap i, and tap 0 on entering the reset slot
    //
    // The reset leaves the counter in slot 0, past the point where tap 0 is
    // staged, so the pointer restarts at tap 1.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 32'd2;
            staged  <= '0;
        end else if (next_slot == LAST_SLOT || (next_slot[0] && next_slot < 7'd62)) begin
            staged  <= selected;
            pointer <= {pointer[TAPS-2:0], pointer[TAPS-1]};
        end
    end

    // Note a load since reset
    //
    // The reset clears the tap register, so no frame may start on the cleared
    // table until a new one has been shifted in.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)    table_loaded <= 1'b0;
        else if (load) table_loaded <= 1'b1;
    end

    // Accept run at the frame boundary, where tap 0 is staged
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tap_q <= 1'b0;
        else        tap_q <= frame_active && !load && !next_slot[0] && next_slot < 7'd64;
    end

    assign tap = tap_q;

    // Load TH/CR on the falling edge, while TAP is low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            th_q <= '0;
            cr_q <= '0;
        end else if (slot[0] || slot == LAST_SLOT) begin
            th_q <= staged[8] ? 8'd0 : staged[7:0];
            cr_q <= staged[8] ? staged[7:0] : 8'd0;
        end
    end

    assign th = th_q;
    assign cr = cr_q;

    // Pulse the bank reset from half-slot 128 to 129
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_rise <= 1'b0;
        else        reset_rise <= next_slot == LAST_SLOT;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_fall <= 1'b0;
        else        reset_fall <= reset_rise;
    end

    assign rst = reset_rise && !reset_fall;

    // Hold from half-slot 127 to half-slot 64 of the next frame
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_rise  <= 1'b0;
            frame_good <= 1'b0;
        end else begin
            hold_rise <= slot == 7'd63 || slot == LAST_SLOT;
            if (slot == 7'd63) frame_good <= frame_active && !frame_dirty && !load;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hold_early <= 1'b0;
        else        hold_early <= next_slot < 7'd32;
    end

    assign hold  = hold_rise || hold_early;
    assign valid = hold && frame_good;

endmodule
