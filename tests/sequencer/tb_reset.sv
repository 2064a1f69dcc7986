// ----------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of the sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD     = 5.0;
    localparam int  ROW_CYCLES = 50;
    localparam int  ROWS       = 4;

    // Reset state of g2 down to hold: S_AZ, S_REF and Cx closed, pixel in
    // reset, replica gate on VTH
    localparam logic [12:0] PARKED = 13'b0_0111_0010_0100;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    // Every register powers up unknown. rst_n is held high for a few clocks
    // first, so that the reset has real x states to clear.

    logic clk       = 1'b0;
    logic rst_n     = 1'b1;
    logic test_mode = 1'b0;
    logic gain_2x   = 1'b0;
    logic [12:0] outputs;

    column_sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .gain_2x   (gain_2x),
        .g2        (outputs[12]),
        .ccx       (outputs[11]),
        .cx        (outputs[10]),
        .az        (outputs[9]),
        .\ref      (outputs[8]),
        .fb        (outputs[7]),
        .col       (outputs[6]),
        .pix_rst   (outputs[5]),
        .pix_sel   (outputs[4]),
        .rep_sel   (outputs[3]),
        .lvl_hi    (outputs[2]),
        .lvl_lo    (outputs[1]),
        .hold      (outputs[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------

    logic [12:0] unknown  = '0;
    bit          watching = 1'b0;
    int          unknown_at_power_up;

    task automatic note_unknown();
        for (int index = 0; index < 13; index++)
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    endtask

    always @(outputs or posedge watching)
        if (watching) note_unknown();

    // Every output must take its parked level at once when rst_n falls. One
    // that does not counts with the unknown ones.
    task automatic check_parked();
        #0.1;
        for (int index = 0; index < 13; index++)
            if (outputs[index] !== PARKED[index]) unknown[index] = 1'b1;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        unknown_at_power_up = $countbits(outputs, 1'bx, 1'bz);

        rst_n = 1'b0;
        #0.1 watching = 1'b1;
        check_parked();

        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        // Rows in both modes and both gains
        repeat (ROW_CYCLES) @(negedge clk);
        gain_2x = 1'b1;
        repeat (ROW_CYCLES) @(negedge clk);
        test_mode = 1'b1;
        repeat ((ROWS - 2) * ROW_CYCLES) @(negedge clk);

        // Reset with Cc's part out
        wait (outputs[11] === 1'b1);
        @(negedge clk);
        rst_n = 1'b0;
        check_parked();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (ROW_CYCLES) @(negedge clk);

        $display("unknown_at_power_up = %0d", unknown_at_power_up);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
