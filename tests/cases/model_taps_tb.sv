// Model bench for single taps with held inputs

`timescale 1ps/1fs

module model_taps_tb;

    localparam real SETTLE_PS = 120000.0;
    localparam real SLOT_PS = 2000.0;

    logic       tap = 1'b0;
    logic       rst = 1'b0;
    logic       hold = 1'b0;
    logic [7:0] th = 8'd0;
    logic [7:0] cr = 8'd0;
    real        vin = 0.0;
    real        held;

    sf_model model (.tap(tap), .rst(rst), .hold(hold), .th(th), .cr(cr), .vin(vin), .held(held));

    // Run one tap per 'word level' line, then a reset, and print the bank after each
    initial begin
        string path, line;
        int fd, fields, word;
        real level;
        if (!$value$plusargs("taps=%s", path)) $fatal(1, "model_taps_tb: no +taps=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_taps_tb: cannot open %s", path);
        while ($fgets(line, fd) != 0) begin
            fields = $sscanf(line, "%h %f", word, level);
            if (fields != 2) continue;

            // Hold the first level long enough for every string to settle
            if ($realtime == 0) begin
                vin = level;
                #(SETTLE_PS);
            end
            vin = level;
            #(SLOT_PS / 2);
            th = word[8] ? 8'd0 : word[7:0];
            cr = word[8] ? word[7:0] : 8'd0;
            #(SLOT_PS / 2) tap = 1'b1;
            #(SLOT_PS) tap = 1'b0;
            #(SLOT_PS / 2) $display("bank %.12e", model.bank);
            th = 8'd0;
            cr = 8'd0;
        end
        $fclose(fd);
        #(SLOT_PS / 2) rst = 1'b1;
        #(SLOT_PS / 2) rst = 1'b0;
        #(SLOT_PS / 2) hold = 1'b1;
        #1 $display("reset %.12e", model.bank);
        $display("held %.12e", held);
        $finish;
    end

endmodule
