// Standalone clock for the co-simulation wrapper

`timescale 1ps/1fs

module cosim_top;

    logic clk = 1'b0;
    wire [21:0] out;

    sequencer_cosim wrapper (.in(clk), .out(out));

    // Run the bench clock from 2 ns, as the analog benches do
    initial begin
        #2000;
        repeat (2 * 65 * 3) #1000 clk = ~clk;
        $display("cosim_top: done, error flag %b", out[21]);
        $finish;
    end

endmodule
