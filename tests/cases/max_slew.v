// -----------------------------------------------------------------------------
// tests/cases/max_slew.v  One output pad driven from a core port
// -----------------------------------------------------------------------------

module max_slew (
    input  wire c2p,
    output wire pad
);

    sg13g2_IOPadOut4mA u_pad (
        .c2p (c2p),
        .pad (pad)
    );

endmodule
