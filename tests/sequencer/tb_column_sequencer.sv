// ----------------------------------------------------------------------------
// tb_column_sequencer.sv    self-checking bench of the column sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_column_sequencer;

    // ------------------------------------------------------------------------
    // Row frame
    // ------------------------------------------------------------------------
    // The first row starts on the third rising edge after rst_n rises: two
    // edges in the reset synchroniser, then the row-start edge.

    localparam real PERIOD      = 5.0;
    localparam int  ROW_CYCLES  = 50;
    localparam int  START_EDGES = 3;

    localparam int  SHS         = 0;
    localparam int  AUTOZERO    = 5;
    localparam int  RELEASE     = 16;
    localparam int  COLUMN_OFF  = 19;
    localparam int  PRST        = 20;
    localparam int  SHR         = 26;
    localparam int  XFER        = 32;
    localparam int  HOLD        = 46;
    localparam int  EXPOSE      = 2;

    // Output vector, most significant first
    localparam int  AZ      = 9;
    localparam int  REF     = 8;
    localparam int  FB      = 7;
    localparam int  COL     = 6;
    localparam int  PIX_RST = 5;
    localparam int  PIX_SEL = 4;
    localparam int  REP_SEL = 3;
    localparam int  LVL_HI  = 2;
    localparam int  LVL_LO  = 1;
    localparam int  HOLD_EN = 0;

    localparam logic [9:0] SWITCHES = 10'b11_1111_1110;
    localparam logic [9:0] DRIVE    = (10'b1 << PIX_SEL) | (10'b1 << REP_SEL)
                                    | (10'b1 << LVL_HI)  | (10'b1 << LVL_LO)
                                    | (10'b1 << PIX_RST);

    // Reset state: S_AZ, S_REF and Cx closed, pixel in reset, replica gate
    // on VTH, all else open
    localparam logic [9:0] PARKED   = (10'b1 << AZ) | (10'b1 << REF) | (10'b1 << PIX_RST)
                                    | (10'b1 << LVL_HI);

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic clk       = 1'b0;
    logic rst_n     = 1'b1;
    logic test_mode = 1'b0;
    logic az, ref_en, cx, fb, col, pix_rst, pix_sel, rep_sel, lvl_hi, lvl_lo, hold;
    logic [9:0] outputs;

    column_sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .az        (az),
        .\ref      (ref_en),
        .cx        (cx),
        .fb        (fb),
        .col       (col),
        .pix_rst   (pix_rst),
        .pix_sel   (pix_sel),
        .rep_sel   (rep_sel),
        .lvl_hi    (lvl_hi),
        .lvl_lo    (lvl_lo),
        .hold      (hold)
    );

    assign outputs = {az, ref_en, fb, col, pix_rst, pix_sel, rep_sel, lvl_hi, lvl_lo, hold};

    // Sequencer activity for the flow's power figure, named by +vcd=PATH
    initial begin
        string vcd_path;
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, dut);
        end
    end

    // ------------------------------------------------------------------------
    // Channel model on the sequencer's outputs
    // ------------------------------------------------------------------------
    // The parameters are the model bench's at the typical corner, named by
    // +model_params=PATH.

    localparam real PD_RESET  = 2.5;
    localparam real VTH       = 2.52;
    localparam real VTL       = 1.92;
    localparam real VREF_OUT  = 0.8;
    localparam real TOLERANCE = 10e-3;

    real pd = PD_RESET;
    real column, out;

    channel_model model (
        .pd       (pd),
        .vth      (VTH),
        .vtl      (VTL),
        .vcm      (0.65),
        .vref_out (VREF_OUT),
        .az       (az),
        .ref_en   (ref_en),
        .fb       (fb),
        .col      (col),
        .pix_sel  (pix_sel),
        .rep_sel  (rep_sel),
        .lvl_hi   (lvl_hi),
        .lvl_lo   (lvl_lo),
        .column   (column),
        .out      (out)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures      = 0;
    int rows_checked  = 0;
    int test_rows     = 0;
    int priming_rows  = 0;
    int resets        = 0;
    int reads_checked = 0;
    int dark_reads    = 0;

    bit running       = 1'b0;
    bit in_reset      = 1'b1;
    int start_count   = 0;
    int row           = 0;
    int cycle         = 0;
    bit after_reset   = 1'b1;
    bit row_test      = 1'b0;
    bit row_priming   = 1'b0;
    bit last_test     = 1'b0;
    bit autozero_seen = 1'b0;

    bit row_from_reset = 1'b0;
    bit row_dark       = 1'b0;
    bit primed_by_test = 1'b0;
    real pd_signal     = PD_RESET;

    logic       cx_previous = 1'b1;
    logic [9:0] previous = PARKED;
    logic [9:0] changes [ROW_CYCLES];
    logic [9:0] levels  [ROW_CYCLES];

    function automatic string bit_name(int index);
        case (index)
            AZ:      return "az";
            REF:     return "ref";
            FB:      return "fb";
            COL:     return "col";
            PIX_RST: return "pix_rst";
            PIX_SEL: return "pix_sel";
            REP_SEL: return "rep_sel";
            LVL_HI:  return "lvl_hi";
            LVL_LO:  return "lvl_lo";
            default: return "hold";
        endcase
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL %0t row %0d cycle %0d: %s", $realtime, row, cycle, message);
    endtask

    task automatic expect_bit(int index, logic value, string rule);
        if (outputs[index] !== value)
            fail($sformatf("%s is %b, expected %b (%s)", bit_name(index), outputs[index], value, rule));
    endtask

    // ------------------------------------------------------------------------
    // Row frame tracking
    // ------------------------------------------------------------------------

    task automatic begin_row();
        row_test       = after_reset ? 1'b0 : test_mode;
        row_priming    = after_reset || (last_test && !test_mode);
        row_from_reset = after_reset;
        row_dark       = primed_by_test && !row_test && !row_priming;
        primed_by_test = row_priming && last_test;
        after_reset    = 1'b0;
        autozero_seen  = 1'b0;
        for (int c = 0; c < ROW_CYCLES; c++) begin
            changes[c] = '0;
            levels[c]  = '0;
        end
    endtask

    always @(posedge clk) begin
        if (!in_reset) begin
            if (!running) begin
                start_count++;
                if (start_count == START_EDGES) begin
                    running = 1'b1;
                    cycle   = 0;
                    begin_row();
                end
            end else if (cycle == ROW_CYCLES - 1) begin
                end_row();
                row++;
                cycle = 0;
                begin_row();
            end else begin
                cycle++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    // Every output must take its parked level at once when rst_n falls, and
    // hold it until the first row starts.

    always @(negedge rst_n) begin
        in_reset    = 1'b1;
        running     = 1'b0;
        start_count = 0;
        after_reset = 1'b1;
        last_test   = 1'b0;
        resets++;
        #0.1;
        if (outputs !== PARKED) fail($sformatf("outputs %b not parked by reset", outputs));
        if (cx !== 1'b1) fail("cx not closed by reset");
        previous    = PARKED;
        cx_previous = 1'b1;
    end

    always @(posedge rst_n) in_reset = 1'b0;

    always @(negedge clk) begin
        if (!running && (outputs !== PARKED || cx !== 1'b1))
            fail($sformatf("outputs %b, cx %b moved before the first row", outputs, cx));
        if (running) check_cycle();
    end

    // ------------------------------------------------------------------------
    // Checks within a cycle
    // ------------------------------------------------------------------------
    // Sampled mid-cycle; changes since the previous sample belong to the
    // rising edge that started this cycle.

    task automatic check_cycle();
        logic [9:0] changed;
        int         moved;

        changed        = previous ^ outputs;
        changes[cycle] = changed;
        levels[cycle]  = outputs;

        if ($isunknown(outputs)) fail($sformatf("unknown output %b", outputs));

        // One switch an edge
        moved = $countones(changed & SWITCHES);
        if (moved > 1) fail($sformatf("%0d switches moved on one edge (%b)", moved, changed));

        // Pairs never on together
        if (pix_rst && col)   fail("pix_rst and col on together (rule 3)");
        if (lvl_hi && lvl_lo) fail("lvl_hi and lvl_lo on together (rule 3)");
        if (fb && az)         fail("fb and az on together (rule 1)");
        if (fb && ref_en)     fail("fb and ref on together (rule 1)");

        // Closed loop on the column: only S_FB or S_COL may open
        if (previous[FB] && previous[COL] && (changed & ~((10'b1 << FB) | (10'b1 << COL) | (10'b1 << HOLD_EN))))
            fail($sformatf("%b moved while col and fb were on (rule 2)", changed));

        check_cx(changed);
        check_phase();
        if (cycle == EXPOSE) expose();
        if (cycle == ROW_CYCLES - 1) check_held_output();
        previous = outputs;
    endtask

    // Cx rides on S_AZ's close and S_REF's open, so the beta = 1 loop never
    // runs on Cc alone and the transfer loop never carries Cx.
    task automatic check_cx(logic [9:0] changed);
        if ($isunknown(cx)) fail("unknown cx");
        if (az && !cx)      fail("az closed without cx (Cx order)");
        if (fb && cx)       fail("fb and cx on together (Cx order)");
        if (cx !== cx_previous) begin
            if (cx && !changed[AZ])      fail("cx closed off S_AZ's edge (Cx order)");
            if (!cx && !changed[REF])    fail("cx opened off S_REF's edge (Cx order)");
            if (!cx && az)               fail("cx opened before az (Cx order)");
        end
        cx_previous = cx;
    endtask

    // Phase table
    task automatic check_phase();
        // The parked S_AZ of a row from reset is not its autozero
        if (az && cycle >= AUTOZERO) autozero_seen = 1'b1;

        if (cycle < RELEASE) expect_bit(FB, 1'b0, "S_FB open in SHS");
        if (cycle >= COLUMN_OFF) expect_bit(FB, 1'b1, "S_FB closed from column off");
        if (cycle == RELEASE - 1) begin
            expect_bit(AZ,  1'b1, "S_AZ closed at the end of SHS");
            expect_bit(REF, 1'b1, "S_REF closed at the end of SHS");
        end
        if (cycle >= RELEASE + 2 || (cycle == SHS && !row_from_reset)) begin
            expect_bit(AZ,  1'b0, "S_AZ open outside SHS");
            expect_bit(REF, 1'b0, "S_REF open outside SHS");
        end

        if (cycle >= COLUMN_OFF && cycle < XFER) expect_bit(COL, 1'b0, "S_COL open from column off to XFER");
        else if (cycle != SHS || !row_from_reset)
            expect_bit(COL, 1'b1, "S_COL closed from XFER to column off (rule 2)");

        expect_bit(PIX_RST, cycle >= PRST && cycle < SHR, "RST on in PRST only");
        expect_bit(HOLD_EN, cycle >= HOLD && !row_priming, "hold in HOLD of judged rows (rule 6)");

        // Row selects and levels, from the autozero on
        if (autozero_seen) begin
            expect_bit(PIX_SEL, !row_test, "pixel select follows the row mode (rule 5)");
            expect_bit(REP_SEL,  row_test, "replica select follows the row mode (rule 5)");
            if (!row_test) begin
                expect_bit(LVL_HI, 1'b0, "test gates open in pixel rows");
                expect_bit(LVL_LO, 1'b0, "test gates open in pixel rows");
            end else if (cycle <= COLUMN_OFF) begin
                expect_bit(LVL_LO, 1'b1, "LVL_LO on until the column-off edge (rule 4)");
            end
        end
        if (row_test && cycle >= SHR) expect_bit(LVL_HI, 1'b1, "LVL_HI from SHR in test rows");
    endtask

    // ------------------------------------------------------------------------
    // Photodiode and held output
    // ------------------------------------------------------------------------
    // The photodiode falls to its signal level while no row is selected and
    // returns to PD_RESET with each pixel reset. Rows take full scale, half
    // scale and dark in turn; the first pixel read after a test row is dark.

    always @(posedge pix_rst) pd = PD_RESET;

    task automatic expose();
        real drops [3] = '{0.6, 0.3, 0.0};
        pd_signal = row_dark ? PD_RESET : PD_RESET - drops[row % 3];
        pd = pd_signal;
    endtask

    // Judged rows hold VREF_OUT less the column swing of the sampled levels:
    // the pixel's from its signal to its reset level, or the replica's from
    // VTL to VTH.
    task automatic check_held_output();
        real expected;

        if (row_priming) return;
        if (row_test)
            expected = VREF_OUT - (model.follower(VTH) - model.follower(VTL));
        else
            expected = VREF_OUT - (model.follower(PD_RESET) - model.follower(pd_signal));

        if (!(out > expected - TOLERANCE && out < expected + TOLERANCE))
            fail($sformatf("%s held %.4f V, expected %.4f V within %.0f mV",
                           row_test ? "test row" : (row_dark ? "dark read after a test row" : "pixel row"),
                           out, expected, TOLERANCE * 1e3));
        reads_checked++;
        if (row_dark) dark_reads++;
    endtask

    // ------------------------------------------------------------------------
    // Checks over a row
    // ------------------------------------------------------------------------

    task automatic end_row();
        int az_open, ref_open, fb_close, col_open;

        az_open  = find_edge(AZ,  1'b0);
        ref_open = find_edge(REF, 1'b0);
        fb_close = find_edge(FB,  1'b1);
        col_open = find_edge(COL, 1'b0);

        // Rule 1 order
        if (az_open < 0 || ref_open < 0 || fb_close < 0 || col_open < 0)
            fail($sformatf("release edges missing: az %0d ref %0d fb %0d col %0d", az_open, ref_open, fb_close, col_open));
        else if (!(az_open < ref_open && ref_open < fb_close && fb_close < col_open))
            fail($sformatf("release order az %0d ref %0d fb %0d col %0d, expected rising order (rule 1)",
                           az_open, ref_open, fb_close, col_open));

        // Rule 4: sampled drive steady around the S_AZ break
        if (az_open > 0)
            for (int c = az_open - 1; c <= az_open + 1 && c < ROW_CYCLES; c++)
                if (changes[c] & DRIVE)
                    fail($sformatf("drive moved on edge %0d, next to the S_AZ break (rule 4)", c));

        rows_checked++;
        if (row_test)    test_rows++;
        if (row_priming) priming_rows++;
        last_test = row_test;
    endtask

    // Edge of the single move of one output to a level; -1 if none, -2 if more
    function automatic int find_edge(int index, logic level);
        int found = -1;
        for (int c = 0; c < ROW_CYCLES; c++)
            if (changes[c][index] && levels[c][index] == level)
                found = (found == -1) ? c : -2;
        return found;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // test_mode moves only mid-row, well clear of the synchroniser and the
    // row-start edge.

    task automatic wait_row_cycle(int target_row, int target_cycle);
        while (!(running && row == target_row && cycle == target_cycle)) @(negedge clk);
    endtask

    task automatic reset_for(int cycles, bit mode);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        test_mode = mode;
        repeat (cycles) @(negedge clk);
        #(PERIOD * 0.2);
        rst_n = 1'b1;
        row = 0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-up
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        #(PERIOD * 0.2);
        rst_n = 1'b1;

        // Pixel rows, two test rows, return, one test row, return
        wait_row_cycle(2, 25);  test_mode = 1'b1;
        wait_row_cycle(4, 25);  test_mode = 1'b0;
        wait_row_cycle(6, 25);  test_mode = 1'b1;
        wait_row_cycle(7, 25);  test_mode = 1'b0;

        // Reset in PRST of a pixel row, released in test mode
        wait_row_cycle(9, PRST + 1);
        reset_for(7, 1'b1);

        // Reset in XFER of a test row, released in pixel mode
        wait_row_cycle(2, XFER + 8);
        reset_for(5, 1'b0);

        // Reset in SHS while S_AZ is closed
        wait_row_cycle(2, 10);
        reset_for(3, 1'b0);

        wait_row_cycle(4, 0);
        @(negedge clk);

        $display("resets = %0d", resets);
        $display("rows_checked = %0d", rows_checked);
        $display("test_rows = %0d", test_rows);
        $display("priming_rows = %0d", priming_rows);
        $display("reads_checked = %0d", reads_checked);
        $display("dark_reads = %0d", dark_reads);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog by cycle count
    initial begin
        repeat (40 * ROW_CYCLES) @(posedge clk);
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
