// -----------------------------------------------------------------------------
// slipr/yosys/pad_ring.v  Check Y1 design, pads around one register
// -----------------------------------------------------------------------------

// Supply pins stay open. Yosys reads the pin groups of a Liberty cell and
// skips its pg_pin groups, so the pad modules it builds have signal ports only.

module pad_ring (
    input  wire clk,
    input  wire in_pad,
    output wire out4_pad
`ifdef USE_sg13g2_IOPadOut30mA
  , output wire out30_pad
`endif
`ifdef USE_sg13g2_IOPadTriOut16mA
  , output wire tri16_pad
`endif
`ifdef USE_sg13g2_IOPadInOut30mA
  , inout  wire bidir30_pad
`endif
);

    wire from_pad;
    reg  held;

    // Input pad
    sg13g2_IOPadIn in_cell (
        .pad (in_pad),
        .p2c (from_pad)
    );

    // Core register
    always @(posedge clk)
        held <= from_pad;

    // Output pads
    sg13g2_IOPadOut4mA out4_cell (
        .pad (out4_pad),
        .c2p (held)
    );

`ifdef USE_sg13g2_IOPadOut30mA
    sg13g2_IOPadOut30mA out30_cell (
        .pad (out30_pad),
        .c2p (held)
    );
`endif

`ifdef USE_sg13g2_IOPadTriOut16mA
    sg13g2_IOPadTriOut16mA tri16_cell (
        .pad    (tri16_pad),
        .c2p    (held),
        .c2p_en (1'b1)
    );
`endif

`ifdef USE_sg13g2_IOPadInOut30mA
    sg13g2_IOPadInOut30mA bidir30_cell (
        .pad    (bidir30_pad),
        .c2p    (held),
        .c2p_en (1'b1),
        .p2c    ()
    );
`endif

endmodule
