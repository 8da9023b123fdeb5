// screenfilter real-number model

`timescale 1ps/1fs

module sf_model (
    input  logic       tap, rst, hold,
    input  logic [7:0] th, cr,
    input  real        vin,      // differential input at the source, V
    output real        held      // differential held sample at the next stage, V
);

    // Integration steps while a tap conducts and while every branch is open
    parameter real STEP_S = 20e-12;
    parameter real IDLE_STEP_S = 40e-12;

    localparam int BITS = 8;
    localparam int STRINGS = 4;
    localparam int LONGEST = 16;
    localparam int KEYS = 41;
    // Step kinds, each with coefficients for an open string and one conducting
    // through its through or its cross line
    localparam int IDLE = 0;
    localparam int TAPPING = 1;
    localparam int OTHER = 2;
    localparam int OPEN = 0;
    localparam int THROUGH = 1;
    localparam int CROSS = 2;

    // Parameters from the block benches
    real window_s, window_delay_s, source_ohm, bank_f, string_node_f;
    real turnoff_gain, turnoff_offset_v, reset_residual, follower_gain;
    real bit_ohm [BITS];
    real branch_f [BITS];
    real line_window_s [2][BITS];

    // Per bit: units, unit conductance (a parallel branch counts as one unit)
    // and the index of its branch node
    int  units [BITS];
    real unit_g [BITS];
    int  last [BITS];

    // Unit conductance per string state: open, or conducting through the
    // through or the cross line. Each line conducts over the common window at
    // its bit's conductance scaled by its own window over the common one.
    real state_g [3][BITS];

    // State, all differential: the bank, and each string's nodes from the input
    // end in the branch's own polarity, its last node the branch node
    real bank;
    real node [BITS][LONGEST];
    real input_node;

    // Backward-Euler coefficients per step kind and string state, and the
    // forward sweep of the present step
    real keep [9][STRINGS][LONGEST];
    real couple [9][STRINGS][LONGEST];
    real decay [3][BITS];
    real rest [STRINGS][LONGEST];
    real other_dt;

    // Tap in progress
    logic [7:0] code;
    real        sign;
    int         line_state;
    logic       pending, conducting;
    real        window_start, window_end, now;

    // Read the parameter file
    task automatic read_parameters;
        string path, line, key, trailing;
        real value;
        int fd, fields, line_number, bit_index;
        logic [KEYS-1:0] seen;
        int slot;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sf_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "sf_model: cannot open %s", path);
        seen = '0;
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            key = "";
            trailing = "";
            fields = $sscanf(line, "%s = %f %s", key, value, trailing);
            if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
            if (fields == 3 && trailing.substr(0, 0) == "#") fields = 2;
            if (fields != 2 || value != value || value > 1e300 || value < -1e300)
                $fatal(1, "sf_model: %s:%0d: expected 'key = number', got '%s'", path, line_number, line);
            slot = -1;
            if (key == "window_s")              begin window_s = value;          slot = 0; end
            else if (key == "window_delay_s")   begin window_delay_s = value;    slot = 1; end
            else if (key == "source_ohm")       begin source_ohm = value;        slot = 2; end
            else if (key == "bank_f")           begin bank_f = value;            slot = 3; end
            else if (key == "string_node_f")    begin string_node_f = value;     slot = 4; end
            else if (key == "turnoff_gain")     begin turnoff_gain = value;      slot = 5; end
            else if (key == "turnoff_offset_v") begin turnoff_offset_v = value;  slot = 6; end
            else if (key == "reset_residual")   begin reset_residual = value;    slot = 7; end
            else if (key == "follower_gain")    begin follower_gain = value;     slot = 8; end
            else begin
                for (bit_index = 0; bit_index < BITS; bit_index++) begin
                    if (key == $sformatf("bit_ohm%0d", bit_index)) begin
                        bit_ohm[bit_index] = value;
                        slot = 9 + bit_index;
                    end
                    if (key == $sformatf("branch_f%0d", bit_index)) begin
                        branch_f[bit_index] = value;
                        slot = 17 + bit_index;
                    end
                    if (key == $sformatf("window_t%0d", bit_index)) begin
                        line_window_s[0][bit_index] = value;
                        slot = 25 + bit_index;
                    end
                    if (key == $sformatf("window_x%0d", bit_index)) begin
                        line_window_s[1][bit_index] = value;
                        slot = 33 + bit_index;
                    end
                end
            end
            if (slot < 0) $fatal(1, "sf_model: %s:%0d: unknown key '%s'", path, line_number, key);
            if (seen[slot]) $fatal(1, "sf_model: %s:%0d: '%s' given twice", path, line_number, key);
            seen[slot] = 1'b1;
        end
        $fclose(fd);
        if (seen != '1) $fatal(1, "sf_model: %s: %0d of %0d keys missing (mask %b)", path, KEYS - $countones(seen), KEYS, ~seen);

        // Refuse values that no circuit has
        if (!(window_s > 0 && window_s < 4e-9)) $fatal(1, "sf_model: window_s %g out of range", window_s);
        if (!(window_delay_s >= IDLE_STEP_S && window_delay_s < 2e-9))
            $fatal(1, "sf_model: window_delay_s %g must lie between the idle step and 2 ns", window_delay_s);
        if (!(source_ohm > 0 && bank_f > 0 && string_node_f > 0))
            $fatal(1, "sf_model: source_ohm, bank_f and string_node_f must be positive");
        if (!(follower_gain > 0 && follower_gain < 2)) $fatal(1, "sf_model: follower_gain %g out of range", follower_gain);
        if (!(reset_residual > -1 && reset_residual < 1)) $fatal(1, "sf_model: reset_residual %g out of range", reset_residual);
        for (bit_index = 0; bit_index < BITS; bit_index++)
            if (!(bit_ohm[bit_index] > 0 && branch_f[bit_index] > 0))
                $fatal(1, "sf_model: bit %0d needs a positive bit_ohm and branch_f", bit_index);

        // A miswired line may switch a larger branch or none, so its window may
        // exceed the slot or be zero
        for (bit_index = 0; bit_index < BITS; bit_index++)
            if (!(line_window_s[0][bit_index] >= 0 && line_window_s[0][bit_index] < 1e-6 &&
                  line_window_s[1][bit_index] >= 0 && line_window_s[1][bit_index] < 1e-6))
                $fatal(1, "sf_model: bit %0d needs window_t and window_x from zero to 1 us", bit_index);
        $display("sf_model: parameters from %s, window %.1f ps, bank %.3f pF", path, window_s * 1e12, bank_f * 1e12);
    endtask

    // Fix the circuit constants and the coefficients of the two usual steps
    task automatic prepare;
        for (int b = 0; b < BITS; b++) begin
            units[b] = b < STRINGS ? 16 >> b : 1 << (b - STRINGS);
            unit_g[b] = b < STRINGS ? units[b] / bit_ohm[b] : 1.0 / bit_ohm[b];
            last[b] = b < STRINGS ? units[b] - 1 : 0;
            state_g[OPEN][b] = unit_g[b];
            state_g[THROUGH][b] = unit_g[b] * line_window_s[0][b] / window_s;
            state_g[CROSS][b] = unit_g[b] * line_window_s[1][b] / window_s;
        end
        coefficients(IDLE, IDLE_STEP_S);
        coefficients(TAPPING, STEP_S);
        other_dt = -1.0;
    endtask

    // Eliminate each string's backward-Euler rows from its input end; an open
    // string ends in its branch node, a conducting one at the bank
    task automatic coefficients(input int kind, input real dt);
        real c_over_dt, diagonal, g;
        int set;
        for (int state = OPEN; state <= CROSS; state++) begin
            set = 3 * kind + state;
            for (int b = 0; b < STRINGS; b++) begin
                g = state_g[state][b];
                for (int j = 0; j <= last[b]; j++) begin
                    c_over_dt = (j == last[b] ? branch_f[b] : string_node_f) / dt;
                    diagonal = c_over_dt + (j == last[b] ? g : 2.0 * g);
                    if (j > 0) diagonal -= g * couple[set][b][j-1];
                    keep[set][b][j] = c_over_dt / diagonal;
                    couple[set][b][j] = g / diagonal;
                end
            end
        end
        for (int b = 0; b < BITS; b++) decay[kind][b] = $exp(-dt * unit_g[b] / branch_f[b]);
    endtask

    // Close the branches: their nodes share charge with the bank
    task automatic close_branches;
        real charge, capacitance;
        charge = bank_f * sign * bank;
        capacitance = bank_f;
        for (int b = 0; b < BITS; b++) begin
            if (code[b]) begin
                charge += branch_f[b] * node[b][last[b]];
                capacitance += branch_f[b];
            end
        end
        bank = sign * charge / capacitance;
        for (int b = 0; b < BITS; b++) if (code[b]) node[b][last[b]] = sign * bank;
        conducting = 1'b1;
        pending = 1'b0;
    endtask

    // Open the branches: channel charge follows the bank
    task automatic open_branches;
        bank = bank * (1.0 + turnoff_gain * code) + turnoff_offset_v * code;
        conducting = 1'b0;
    endtask

    // Advance every node by dt with the input held at vin
    task automatic advance(input real dt, input int kind);
        real source_g, source_i, parallel_g, through_g, thevenin_g, thevenin_v;
        real capacitance, tap_bank, g;
        int set, end_row, state;
        logic on;

        // Input node seen from the bank: the source and every branch not tied to the bank
        source_g = 1.0 / source_ohm;
        source_i = vin / source_ohm;
        parallel_g = 0.0;
        for (int b = 0; b < BITS; b++) begin
            on = conducting && code[b];
            g = state_g[on ? line_state : OPEN][b];
            if (b >= STRINGS && on) begin
                parallel_g += g;
            end else begin
                source_g += g;
                source_i += g * node[b][0];
            end
        end

        // Sweep each string from its input end
        for (int b = 0; b < STRINGS; b++) begin
            on = conducting && code[b];
            set = 3 * kind + (on ? line_state : OPEN);
            end_row = on ? last[b] - 1 : last[b];
            rest[b][0] = keep[set][b][0] * node[b][0] + couple[set][b][0] * input_node;
            for (int j = 1; j <= end_row; j++)
                rest[b][j] = keep[set][b][j] * node[b][j] + couple[set][b][j] * rest[b][j-1];
        end

        // Charge the bank by the exact exponential toward its Thevenin source,
        // each conducting string's last inner node taken at the end of the step
        tap_bank = sign * bank;
        if (conducting) begin
            through_g = parallel_g * source_g / (parallel_g + source_g);
            thevenin_g = through_g;
            thevenin_v = through_g * source_i / source_g;
            capacitance = bank_f;
            set = 3 * kind + line_state;
            for (int b = 0; b < BITS; b++) begin
                if (code[b]) begin
                    capacitance += branch_f[b];
                    if (b < STRINGS) begin
                        g = state_g[line_state][b];
                        thevenin_g += g * (1.0 - couple[set][b][last[b] - 1]);
                        thevenin_v += g * rest[b][last[b] - 1];
                    end
                end
            end
            if (thevenin_g > 0) begin
                thevenin_v = thevenin_v / thevenin_g;
                tap_bank = thevenin_v + (tap_bank - thevenin_v) * $exp(-dt * thevenin_g / capacitance);
                bank = sign * tap_bank;
            end
        end
        input_node = (source_i + parallel_g * tap_bank) / (source_g + parallel_g);

        // Substitute back along each string, from the bank or its open branch node
        for (int b = 0; b < STRINGS; b++) begin
            on = conducting && code[b];
            set = 3 * kind + (on ? line_state : OPEN);
            node[b][last[b]] = on ? tap_bank : rest[b][last[b]];
            for (int j = last[b] - 1; j >= 0; j--)
                node[b][j] = rest[b][j] + couple[set][b][j] * node[b][j+1];
        end

        // Relax the open parallel branches toward the input node
        for (int b = STRINGS; b < BITS; b++) begin
            if (conducting && code[b]) node[b][0] = tap_bank;
            else node[b][0] = input_node + (node[b][0] - input_node) * decay[kind][b];
        end
    endtask

    // Latch each tap as TAP rises; TH and CR hold still while it is high
    always @(posedge tap) begin
        if (pending || conducting) $fatal(1, "sf_model: TAP rose at %0t during a tap", $time);
        if ($isunknown(th) || $isunknown(cr)) $fatal(1, "sf_model: TH/CR unknown (%b %b) as TAP rose at %0t", th, cr, $time);
        if (th != 8'd0 && cr != 8'd0) $fatal(1, "sf_model: TH %h and CR %h both set at %0t", th, cr, $time);
        if (th != 8'd0 || cr != 8'd0) begin
            code = th | cr;
            sign = cr != 8'd0 ? -1.0 : 1.0;
            line_state = cr != 8'd0 ? CROSS : THROUGH;
            window_start = $realtime * 1e-12 + window_delay_s;
            window_end = window_start + window_s;
            pending = 1'b1;
        end
    end

    // Leave the reset residual as RST falls
    always @(negedge rst) bank = reset_residual * bank;

    // Hold the follower output as HOLD rises
    always @(posedge hold) held = follower_gain * bank;

    // Integrate in real time, meeting each window edge exactly
    initial begin
        real next, dt, usual;
        int kind;
        read_parameters();
        prepare();
        bank = 0.0;
        input_node = 0.0;
        for (int b = 0; b < BITS; b++)
            for (int j = 0; j < LONGEST; j++) node[b][j] = 0.0;
        code = '0;
        sign = 1.0;
        line_state = THROUGH;
        pending = 1'b0;
        conducting = 1'b0;
        held = 0.0;
        now = $realtime * 1e-12;
        forever begin
            usual = conducting ? STEP_S : IDLE_STEP_S;
            next = now + usual;
            if (pending && window_start < next) next = window_start;
            if (conducting && window_end < next) next = window_end;
            dt = next - now;
            #(dt * 1e12);
            if (dt > 0) begin
                if (dt == usual) begin
                    kind = conducting ? TAPPING : IDLE;
                end else begin
                    kind = OTHER;
                    if (dt != other_dt) begin
                        coefficients(OTHER, dt);
                        other_dt = dt;
                    end
                end
                advance(dt, kind);
            end
            now = next;
            if (pending && now >= window_start - 1e-16) close_branches();
            else if (conducting && now >= window_end - 1e-16) open_branches();
            if (hold !== 1'b1) held = follower_gain * bank;
        end
    end

endmodule
