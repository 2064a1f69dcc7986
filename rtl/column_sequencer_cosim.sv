// ----------------------------------------------------------------------------
// column_sequencer_cosim.sv    one-vector ports for ngspice d_cosim
// ----------------------------------------------------------------------------

// d_cosim steps Icarus in units of the simulation precision, so the
// precision is kept at 1 ps to land edges on the SPICE time axis.
`timescale 1ns / 1ps

// The first node in the d_cosim bracket is the most significant bit, for the
// input and the output vector alike, so the bracket order in
// spice/sequencer.spice reads left to right as the vectors below.
//
// cx, az, ref, pix_rst and lvl_hi, which are high in reset, leave
// inverted, because d_cosim gives the operating point zeros.
// spice/sequencer.spice inverts them back.
module column_sequencer_cosim (
    input  wire  [3:0]  digital_in,
    output wire  [12:0] digital_out
);

    wire cx, az, ref_en, pix_rst, lvl_hi;

    assign digital_out[12] = ~cx;
    assign digital_out[11] = ~az;
    assign digital_out[10] = ~ref_en;
    assign digital_out[7]  = ~pix_rst;
    assign digital_out[4]  = ~lvl_hi;

    column_sequencer sequencer (
        .clk       (digital_in[3]),
        .rst_n     (digital_in[2]),
        .test_mode (digital_in[1]),
        .gain_2x   (digital_in[0]),
        .az        (az),
        .\ref      (ref_en),
        .cx        (cx),
        .fb        (digital_out[9]),
        .col       (digital_out[8]),
        .pix_rst   (pix_rst),
        .pix_sel   (digital_out[6]),
        .rep_sel   (digital_out[5]),
        .lvl_hi    (lvl_hi),
        .lvl_lo    (digital_out[3]),
        .g2        (digital_out[2]),
        .ccx       (digital_out[1]),
        .hold      (digital_out[0])
    );

endmodule
