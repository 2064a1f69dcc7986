// ----------------------------------------------------------------------------
// column_sequencer_cosim.sv    one-vector ports for ngspice d_cosim
// ----------------------------------------------------------------------------

// d_cosim steps Icarus in units of the simulation precision, so the
// precision is kept at 1 ps to land edges on the SPICE time axis.
`timescale 1ns / 1ps

// The first node in the d_cosim bracket is the most significant bit, for the
// input and the output vector alike, so the bracket order in
// spice/sequencer.spice reads left to right as the vectors below.
module column_sequencer_cosim (
    input  wire  [2:0] digital_in,
    output wire  [10:0] digital_out
);

    column_sequencer sequencer (
        .clk       (digital_in[2]),
        .rst_n     (digital_in[1]),
        .test_mode (digital_in[0]),
        .az        (digital_out[9]),
        .\ref      (digital_out[8]),
        .cx        (digital_out[10]),
        .fb        (digital_out[7]),
        .col       (digital_out[6]),
        .pix_rst   (digital_out[5]),
        .pix_sel   (digital_out[4]),
        .rep_sel   (digital_out[3]),
        .lvl_hi    (digital_out[2]),
        .lvl_lo    (digital_out[1]),
        .hold      (digital_out[0])
    );

endmodule
