// Shift clock gate

module sf_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.GCLK(gclk), .CLK(clk), .GATE(enable));
`else
    logic enable_latched;

    // Latch the enable while the clock is low
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk && enable_latched;
`endif

endmodule
