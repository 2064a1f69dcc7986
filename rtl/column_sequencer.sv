// ----------------------------------------------------------------------------
// column_sequencer.sv    switch phases of one 50-cycle column row
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ref is a SystemVerilog keyword, so that port keeps its name as an escaped
// identifier (\ref followed by a space). Netlists and VPI see it as "ref".
module column_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_mode,
    input  logic gain_2x,
    output logic az,
    output logic \ref ,
    output logic cx,
    output logic fb,
    output logic col,
    output logic pix_rst,
    output logic pix_sel,
    output logic rep_sel,
    output logic lvl_hi,
    output logic lvl_lo,
    output logic g2,
    output logic ccx,
    output logic hold
);

    // ------------------------------------------------------------------------
    // Edge table
    // ------------------------------------------------------------------------
    // Each edge moves one switch. Edge k starts cycle k of the row.
    //
    //   edge  change                      phase
    //    0    S_FB open, RST low          SHS
    //         C units to the row's gain
    //         Cc part off (not after reset)
    //    1    old row select off          SHS
    //         Cc part back on CMP
    //    2    LVL_HI off                  SHS
    //    3    LVL_LO on (test row)        SHS
    //    4    new row select on           SHS
    //    5    S_AZ and Cx close           SHS
    //    6    S_REF close                 SHS
    //   16    S_AZ open                   release
    //   17    S_REF and Cx open           release
    //   18    S_FB close                  release
    //   19    S_COL open                  column off
    //   20    RST on                      PRST
    //   21    LVL_LO off                  PRST
    //   22    LVL_HI on (test row)        PRST
    //   26    RST off                     SHR
    //   31    Cc part off (2x row)        SHR
    //   32    S_COL close                 XFER
    //   46    hold high (judged row)      HOLD
    //   49    hold low                    HOLD

    localparam int unsigned ROW_CYCLES = 50;

    localparam logic [5:0] EDGE_ROW       = 6'd0;
    localparam logic [5:0] EDGE_SEL_OFF   = 6'd1;
    localparam logic [5:0] EDGE_HI_OFF    = 6'd2;
    localparam logic [5:0] EDGE_LO_ON     = 6'd3;
    localparam logic [5:0] EDGE_SEL_ON    = 6'd4;
    localparam logic [5:0] EDGE_AZ_ON     = 6'd5;
    localparam logic [5:0] EDGE_REF_ON    = 6'd6;
    localparam logic [5:0] EDGE_AZ_OFF    = 6'd16;
    localparam logic [5:0] EDGE_REF_OFF   = 6'd17;
    localparam logic [5:0] EDGE_FB_ON     = 6'd18;
    localparam logic [5:0] EDGE_COL_OFF   = 6'd19;
    localparam logic [5:0] EDGE_RST_ON    = 6'd20;
    localparam logic [5:0] EDGE_LO_OFF    = 6'd21;
    localparam logic [5:0] EDGE_HI_ON     = 6'd22;
    localparam logic [5:0] EDGE_RST_OFF   = 6'd26;
    localparam logic [5:0] EDGE_CCX_OFF   = 6'd31;
    localparam logic [5:0] EDGE_COL_ON    = 6'd32;
    localparam logic [5:0] EDGE_HOLD_ON   = 6'd46;
    localparam logic [5:0] EDGE_HOLD_OFF  = 6'd49;
    localparam logic [5:0] LAST_CYCLE     = 6'(ROW_CYCLES - 1);

    // Edges on which a switch control or the row kind moves
    localparam logic [ROW_CYCLES-1:0] EDGE = 1;
    localparam logic [ROW_CYCLES-1:0] SWITCH_EDGES =
        EDGE << EDGE_ROW     | EDGE << EDGE_SEL_OFF | EDGE << EDGE_HI_OFF  | EDGE << EDGE_LO_ON   |
        EDGE << EDGE_SEL_ON  | EDGE << EDGE_AZ_ON   | EDGE << EDGE_REF_ON  | EDGE << EDGE_AZ_OFF  |
        EDGE << EDGE_REF_OFF | EDGE << EDGE_FB_ON   | EDGE << EDGE_COL_OFF | EDGE << EDGE_RST_ON  |
        EDGE << EDGE_LO_OFF  | EDGE << EDGE_HI_ON   | EDGE << EDGE_RST_OFF | EDGE << EDGE_CCX_OFF |
        EDGE << EDGE_COL_ON  | EDGE << EDGE_HOLD_ON | EDGE << EDGE_HOLD_OFF;

    // Edges on which the mode synchronisers sample
    localparam logic [ROW_CYCLES-1:0] SAMPLE_EDGES = EDGE << (LAST_CYCLE - 1) | EDGE << LAST_CYCLE;

    // ------------------------------------------------------------------------
    // Reset and mode synchronisers
    // ------------------------------------------------------------------------
    // Reset asserts at once and releases two edges later, so that the first
    // row never starts on a partial clock.
    //
    // TEST_MODE and GAIN_2X are read only at the row start, so their
    // synchronisers clock on the last two edges of the row alone. The first
    // stage still has a whole cycle to settle, and the row takes the level
    // at edge 48 as it would with a free-running clock.

    logic [1:0] reset_pipe;
    logic [1:0] mode_pipe;
    logic [1:0] gain_pipe;
    logic       run_n;
    logic       sample_clk;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign run_n = reset_pipe[1];

    always_ff @(posedge sample_clk or negedge run_n) begin
        if (!run_n) begin
            mode_pipe <= 2'b00;
            gain_pipe <= 2'b00;
        end else begin
            mode_pipe <= {mode_pipe[0], test_mode};
            gain_pipe <= {gain_pipe[0], gain_2x};
        end
    end

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------
    // Registers that move on few edges of the row take their clock through a
    // gate, to save the flip-flops' clock power. Each of them still holds on
    // its own between its edges, so the gates change no output.
    //
    // The switch controls and the row kind move on 19 of the 50 edges. The
    // upper five bits of the row counter move only on the edge after an odd
    // cycle, so their clock runs at half rate.

    logic [5:0] cycle;
    logic [5:0] cycle_next;
    logic       switch_clk;
    logic       upper_clk;

    clock_gate switch_gate (.clk(clk), .enable(SWITCH_EDGES[cycle_next]), .gated_clk(switch_clk));
    clock_gate upper_gate  (.clk(clk), .enable(cycle[0]),                 .gated_clk(upper_clk));
    clock_gate sample_gate (.clk(clk), .enable(SAMPLE_EDGES[cycle_next]), .gated_clk(sample_clk));

    // ------------------------------------------------------------------------
    // Row counter and row kind
    // ------------------------------------------------------------------------
    // A priming row is a pixel row with hold low. One follows reset, and one
    // follows every test row that returns to pixel mode: in test mode the
    // pixel is reset with MSEL off, so its follower source has floated up and
    // the first read after would come out low. The priming row resets the
    // pixel again with MSEL on.
    //
    // Every row opens S_AZ at edge 16, so S_AZ is closed at a row start only
    // after reset, and it stands for the first-row flag.

    logic       cycle_lower;
    logic [4:0] cycle_upper;
    logic       first_row;
    logic       test_row;
    logic       priming;

    assign cycle      = {cycle_upper, cycle_lower};
    assign cycle_next = (cycle == LAST_CYCLE) ? EDGE_ROW : cycle + 6'd1;
    assign first_row  = az;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) cycle_lower <= LAST_CYCLE[0];
        else        cycle_lower <= cycle_next[0];
    end

    always_ff @(posedge upper_clk or negedge run_n) begin
        if (!run_n) cycle_upper <= LAST_CYCLE[5:1];
        else        cycle_upper <= cycle_next[5:1];
    end

    always_ff @(posedge switch_clk or negedge run_n) begin
        if (!run_n) begin
            test_row <= 1'b0;
            priming  <= 1'b1;
        end else if (cycle_next == EDGE_ROW) begin
            test_row <= mode_pipe[1] && !first_row;
            priming  <= first_row || (test_row && !mode_pipe[1]);
        end
    end

    // ------------------------------------------------------------------------
    // Switch controls
    // ------------------------------------------------------------------------
    // Each control is set or cleared on its own edge and holds otherwise.
    // Row selects move at edges 1 and 4 only when the mode changes. S_COL
    // is also closed at edge 1, which matters only after reset.
    //
    // Reset parks the stage as in SHS, with S_AZ, S_REF and Cx closed, the
    // pixel held in reset and the replica gate on VTH, so INN, the Cf plate,
    // the photodiode and the replica gate sit on driven nodes and the channel
    // has a true operating point. RST leaves at edge 0 of the first row, one
    // edge before S_COL closes, and LVL_HI at edge 2 as in every row.
    //
    // Cx moves with S_AZ and S_REF, not on an edge of its own: it must be in
    // place before the beta = 1 loop closes, and out before S_FB closes.
    //
    // In a 2x row the C units leave CFP for VREF_OUT from the row's first
    // edge, before SHS, so that their charge is set at every S_AZ break. Cc's
    // switched part leaves CMP at edge 31, while the transfer loop is closed,
    // and returns at edge 1 of the next row, so the autozero loop has the
    // whole of Cc in both gains.
    //
    // Its return at edge 1 kicks CMP, and the kick leaves a few millivolts on
    // the next read. Every row therefore takes the part out at edge 0, with
    // S_FB's break, and returns it at edge 1, so that the first row after a
    // change of gain sees the same kick as every other. The first row after
    // reset starts with S_AZ closed and keeps the whole of Cc.
    //
    // hold falls at edge 49, a whole cycle before the next row moves S_FB,
    // Cc's part and the gain. Those moves reach the output through drivers
    // and shifters within a nanosecond of their edge, so an ADC that let go
    // on the same edge would sample a kicked level.

    always_ff @(posedge switch_clk or negedge run_n) begin
        if (!run_n) begin
            az      <= 1'b1;
            \ref    <= 1'b1;
            cx      <= 1'b1;
            fb      <= 1'b0;
            col     <= 1'b0;
            pix_rst <= 1'b1;
            pix_sel <= 1'b0;
            rep_sel <= 1'b0;
            lvl_hi  <= 1'b1;
            lvl_lo  <= 1'b0;
            g2      <= 1'b0;
            ccx     <= 1'b0;
            hold    <= 1'b0;
        end else begin
            case (cycle_next)
                EDGE_ROW: begin
                    fb      <= 1'b0;
                    pix_rst <= 1'b0;
                    g2      <= gain_pipe[1];
                    ccx     <= !first_row;
                end
                EDGE_SEL_OFF: begin
                    if (test_row) pix_sel <= 1'b0;
                    else          rep_sel <= 1'b0;
                    col <= 1'b1;
                    ccx <= 1'b0;
                end
                EDGE_HI_OFF:  lvl_hi <= 1'b0;
                EDGE_LO_ON:   lvl_lo <= test_row;
                EDGE_SEL_ON: begin
                    if (test_row) rep_sel <= 1'b1;
                    else          pix_sel <= 1'b1;
                end
                EDGE_AZ_ON: begin
                    az <= 1'b1;
                    cx <= 1'b1;
                end
                EDGE_REF_ON:  \ref    <= 1'b1;
                EDGE_AZ_OFF:  az      <= 1'b0;
                EDGE_REF_OFF: begin
                    \ref <= 1'b0;
                    cx   <= 1'b0;
                end
                EDGE_FB_ON:   fb      <= 1'b1;
                EDGE_COL_OFF: col     <= 1'b0;
                EDGE_RST_ON:  pix_rst <= 1'b1;
                EDGE_LO_OFF:  lvl_lo  <= 1'b0;
                EDGE_HI_ON:   lvl_hi  <= test_row;
                EDGE_RST_OFF: pix_rst <= 1'b0;
                EDGE_CCX_OFF: ccx     <= g2;
                EDGE_COL_ON:  col     <= 1'b1;
                EDGE_HOLD_ON: hold    <= !priming;
                EDGE_HOLD_OFF: hold   <= 1'b0;
                default: ;
            endcase
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// The flow maps OPENROAD_CLKGATE to the kit's integrated clock gate. The latch
// and AND below are its model for simulation.

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
    logic enable_held;

    always_latch
        if (!clk) enable_held <= enable;

    assign gated_clk = clk && enable_held;
`endif

endmodule
