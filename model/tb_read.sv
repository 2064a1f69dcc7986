// ----------------------------------------------------------------------------
// tb_read.sv    priming row and one read of the channel model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The photodiode holds +pd_reset=V after each pixel reset and falls to
// +pd_signal=V at +exposure_end_ns=T. With +test_mode=1 the read row is a
// test row on +vth=V and +vtl=V, and with +gain_2x=1 it is a 2x row. The
// held output of the first judged row is printed.
module tb_read;

    localparam real PERIOD = 5.0;

    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
    logic test_mode = 1'b0;
    logic gain_2x   = 1'b0;
    logic az, ref_en, fb, col, pix_rst, pix_sel, rep_sel, lvl_hi, lvl_lo, g2, hold;

    real pd_reset     = 2.5;
    real pd_signal    = 2.5;
    real exposure_end = 250.0;
    real vth          = 2.52;
    real vtl          = 1.92;
    real vcm          = 0.65;
    real vref_out     = 0.8;
    real pd, column, out;

    column_sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .gain_2x   (gain_2x),
        .az        (az),
        .\ref      (ref_en),
        .cx        (),
        .fb        (fb),
        .col       (col),
        .pix_rst   (pix_rst),
        .pix_sel   (pix_sel),
        .rep_sel   (rep_sel),
        .lvl_hi    (lvl_hi),
        .lvl_lo    (lvl_lo),
        .g2        (g2),
        .ccx       (),
        .hold      (hold)
    );

    channel_model model (
        .pd       (pd),
        .vth      (vth),
        .vtl      (vtl),
        .vcm      (vcm),
        .vref_out (vref_out),
        .az       (az),
        .ref_en   (ref_en),
        .fb       (fb),
        .col      (col),
        .pix_sel  (pix_sel),
        .rep_sel  (rep_sel),
        .lvl_hi   (lvl_hi),
        .lvl_lo   (lvl_lo),
        .g2       (g2),
        .column   (column),
        .out      (out)
    );

    // ------------------------------------------------------------------------
    // Clock, reset and photodiode
    // ------------------------------------------------------------------------
    // As in the transistor decks: rising edges at 0, 5, 10 ns and rst_n high
    // at 2.5 ns, so the first row starts at 15 ns.

    initial forever begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    initial begin : setup
        int mode, gain;
        mode = 0;
        gain = 0;
        void'($value$plusargs("pd_reset=%f", pd_reset));
        void'($value$plusargs("pd_signal=%f", pd_signal));
        void'($value$plusargs("exposure_end_ns=%f", exposure_end));
        void'($value$plusargs("vth=%f", vth));
        void'($value$plusargs("vtl=%f", vtl));
        void'($value$plusargs("test_mode=%d", mode));
        void'($value$plusargs("gain_2x=%d", gain));
        pd = pd_reset;
        #(PERIOD / 2) rst_n = 1'b1;
        test_mode = (mode != 0);
        gain_2x   = (gain != 0);
    end

    initial begin
        #(exposure_end);
        pd = pd_signal;
    end

    always @(posedge pix_rst) pd = pd_reset;

    // ------------------------------------------------------------------------
    // Held output
    // ------------------------------------------------------------------------

    initial begin
        wait (hold === 1'b1);
        @(negedge hold);
        $display("held_v = %.6f", out);
        $display("ota_gain_db = %.4f", model.ota_gain_db());
        $finish;
    end

    initial begin
        #(3 * 50 * PERIOD);
        $fatal(1, "tb_read: no held row");
    end

endmodule
