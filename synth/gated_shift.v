// A 4-bit shift register clocked through one integrated clock gate: the smallest design that
// maps onto exactly the two characterised cells (sky130_fd_sc_hd__dlclkp_2, sky130_fd_sc_hd__dfxtp_1).
// The clock gate is instantiated because Yosys does not infer clock gates; there is no reset
// because dfxtp_1 has none, and no logic between the flops so that no gate library is needed.
module gated_shift (
    input  wire       clk,
    input  wire       en,
    input  wire       d,
    output wire [3:0] q
);
    wire gclk;

    sky130_fd_sc_hd__dlclkp_2 icg (
        .CLK  (clk),
        .GATE (en),
        .GCLK (gclk)
    );

    reg [3:0] sr;
    always @(posedge gclk)
        sr <= {sr[2:0], d};

    assign q = sr;
endmodule
