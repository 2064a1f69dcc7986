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
    localparam int  SEL_OFF     = 1;
    localparam int  AUTOZERO    = 5;
    localparam int  RELEASE     = 16;
    localparam int  COLUMN_OFF  = 19;
    localparam int  PRST        = 20;
    localparam int  SHR         = 26;
    localparam int  CCX_OFF     = 31;
    localparam int  XFER        = 32;
    localparam int  HOLD        = 46;
    localparam int  HOLD_OFF    = 49;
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
    logic gain_2x   = 1'b0;
    logic az, ref_en, cx, fb, col, pix_rst, pix_sel, rep_sel, lvl_hi, lvl_lo, g2, ccx, hold;
    logic [9:0] outputs;

    column_sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .gain_2x   (gain_2x),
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
        .g2        (g2),
        .ccx       (ccx),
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
    // +model_params=PATH. The tester sets VTL with GAIN_2X, so that a 2x
    // test row keeps the output in range.

    localparam real PD_RESET  = 2.5;
    localparam real VTH       = 2.52;
    localparam real VTL       = 1.92;
    localparam real VTL_2X    = 2.22;
    localparam real VREF_OUT  = 0.8;
    localparam real TOLERANCE = 10e-3;

    real pd  = PD_RESET;
    real vtl = VTL;
    real column, out;

    channel_model model (
        .pd       (pd),
        .vth      (VTH),
        .vtl      (vtl),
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
        .g2       (g2),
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
    int rows_2x       = 0;
    int reads_2x      = 0;
    int gain_changes  = 0;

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

    bit  row_gain      = 1'b0;
    bit  last_gain     = 1'b0;
    bit  row_changed   = 1'b0;
    bit  sample_held   = 1'b0;
    real row_vtl       = VTL;
    real held_out      = 0.0;

    logic       cx_previous  = 1'b1;
    logic       g2_previous  = 1'b0;
    logic       ccx_previous = 1'b0;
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

    // The gain, like the mode, is sampled through the reset synchroniser, so
    // the first row after reset is 1x.
    task automatic begin_row();
        row_test       = after_reset ? 1'b0 : test_mode;
        row_priming    = after_reset || (last_test && !test_mode);
        row_from_reset = after_reset;
        row_dark       = primed_by_test && !row_test && !row_priming;
        primed_by_test = row_priming && last_test;
        row_gain       = after_reset ? 1'b0 : gain_2x;
        row_changed    = row_gain != last_gain;
        row_vtl        = vtl;
        held_out       = -1.0;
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
        last_gain   = 1'b0;
        sample_held = 1'b0;
        resets++;
        #0.1;
        if (outputs !== PARKED) fail($sformatf("outputs %b not parked by reset", outputs));
        if (cx !== 1'b1) fail("cx not closed by reset");
        if (g2 !== 1'b0 || ccx !== 1'b0) fail($sformatf("g2 %b, ccx %b not cleared by reset", g2, ccx));
        previous     = PARKED;
        cx_previous  = 1'b1;
        g2_previous  = 1'b0;
        ccx_previous = 1'b0;
    end

    always @(posedge rst_n) in_reset = 1'b0;

    always @(negedge clk) begin
        if (!running && (outputs !== PARKED || cx !== 1'b1 || g2 !== 1'b0 || ccx !== 1'b0))
            fail($sformatf("outputs %b, cx %b, g2 %b, ccx %b moved before the first row",
                           outputs, cx, g2, ccx));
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

        check_window(changed);
        check_cx(changed);
        check_gain(changed);
        check_phase();
        if (cycle == EXPOSE) expose();
        if (cycle == ROW_CYCLES - 1) check_held_output();
        previous = outputs;
    endtask

    // The ADC's window runs from hold's rise to one cycle after its fall, so
    // no switch may move on an edge with hold high on either side of it.
    task automatic check_window(logic [9:0] changed);
        string rule = "while hold was high or in the cycle after it fell (rule 7)";

        if (!(previous[HOLD_EN] || outputs[HOLD_EN])) return;
        for (int index = 0; index < 10; index++)
            if (changed[index] && SWITCHES[index]) fail($sformatf("%s moved %s", bit_name(index), rule));
        if (cx !== cx_previous)   fail($sformatf("cx moved %s", rule));
        if (g2 !== g2_previous)   fail($sformatf("g2 moved %s", rule));
        if (ccx !== ccx_previous) fail($sformatf("ccx moved %s", rule));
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

    // g2 takes the row's gain at edge 0, with S_FB's break, and holds it. A
    // sample sits on INN from the S_AZ break until S_FB opens, and g2 must
    // not move in that time, nor while S_FB is closed on its own.
    //
    // ccx takes Cc's switched part out for the 2x transfer: it rises at edge
    // 31 of a 2x row, and at edge 0 of every row but the first after reset,
    // and falls at edge 1, so the autozero loop always has the whole of Cc.
    task automatic check_gain(logic [9:0] changed);
        bit ccx_expected;

        if ($isunknown(g2))  fail("unknown g2");
        if ($isunknown(ccx)) fail("unknown ccx");

        if (changed[AZ] && !az) sample_held = 1'b1;
        if (changed[FB] && !fb) sample_held = 1'b0;

        if (g2 !== g2_previous) begin
            if (cycle != SHS)               fail("g2 moved off edge 0");
            if (sample_held || (fb && !az)) fail("g2 moved while INN held a sample");
        end
        if (g2 !== row_gain) fail($sformatf("g2 is %b in a %0dx row", g2, row_gain ? 2 : 1));

        if (ccx !== ccx_previous) begin
            if (ccx && !(cycle == SHS || (cycle == CCX_OFF && row_gain)))
                fail("ccx rose off edge 0 and edge 31 of a 2x row");
            if (!ccx && cycle != SEL_OFF)               fail("ccx fell off edge 1");
        end
        if (az && ccx) fail("ccx on while az closed (autozero on the whole of Cc)");

        if (cycle == SHS)          ccx_expected = !az;
        else if (cycle < CCX_OFF)  ccx_expected = 1'b0;
        else                       ccx_expected = row_gain;
        if (ccx !== ccx_expected)
            fail($sformatf("ccx is %b, expected %b in a %0dx row", ccx, ccx_expected, row_gain ? 2 : 1));

        g2_previous  = g2;
        ccx_previous = ccx;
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
        expect_bit(HOLD_EN, cycle >= HOLD && cycle < HOLD_OFF && !row_priming,
                   "hold from edge 46 to edge 49 of judged rows (rules 6 and 7)");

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
    // scale and dark in turn, for the row's gain; the first pixel read after
    // a test row is dark.

    always @(posedge pix_rst) pd = PD_RESET;

    // The ADC takes the output as hold falls. A row whose hold never fell
    // reads -1 V.
    always @(negedge hold) held_out = out;

    task automatic expose();
        real drops [3] = '{0.6, 0.3, 0.0};
        pd_signal = row_dark ? PD_RESET : PD_RESET - drops[row % 3] / (row_gain ? 2.0 : 1.0);
        pd = pd_signal;
    endtask

    // Judged rows hold VREF_OUT less the gain times the column swing of the
    // sampled levels: the pixel's from its signal to its reset level, or the
    // replica's from VTL to VTH, as the ADC takes it. The first row after a
    // change of gain is judged like any other.
    task automatic check_held_output();
        real   expected, swing, gain;
        string kind;

        if (row_priming) return;
        if (row_test) swing = model.follower(VTH) - model.follower(row_vtl);
        else          swing = model.follower(PD_RESET) - model.follower(pd_signal);
        gain     = row_gain ? 2.0 : 1.0;
        expected = VREF_OUT - gain * swing;

        if (row_test)      kind = "test row";
        else if (row_dark) kind = "dark read after a test row";
        else               kind = "pixel row";
        if (!(held_out > expected - TOLERANCE && held_out < expected + TOLERANCE))
            fail($sformatf("%0dx %s held %.4f V, expected %.4f V within %.0f mV", row_gain ? 2 : 1,
                           kind, held_out, expected, TOLERANCE * 1e3));
        reads_checked++;
        if (row_dark) dark_reads++;
        if (row_gain) reads_2x++;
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
        if (row_gain)    rows_2x++;
        if (row_changed) gain_changes++;
        last_test = row_test;
        last_gain = row_gain;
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
    // test_mode and gain_2x move only mid-row, well clear of the synchroniser
    // and the row-start edge.

    task automatic wait_row_cycle(int target_row, int target_cycle);
        while (!(running && row == target_row && cycle == target_cycle)) @(negedge clk);
    endtask

    task automatic set_gain(bit gain);
        gain_2x = gain;
        vtl     = gain ? VTL_2X : VTL;
    endtask

    task automatic reset_for(int cycles, bit mode, bit gain);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        test_mode = mode;
        set_gain(gain);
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

        // 2x pixel rows, a 2x test row, then changes of gain in test mode, a
        // change with the return to pixel mode and one with the entry into
        // test mode, and 1x to 2x to 1x between pixel rows
        wait_row_cycle(9, 25);   set_gain(1'b1);
        wait_row_cycle(11, 25);  test_mode = 1'b1;
        wait_row_cycle(12, 25);  set_gain(1'b0);
        wait_row_cycle(13, 25);  set_gain(1'b1);  test_mode = 1'b0;
        wait_row_cycle(15, 25);  set_gain(1'b0);  test_mode = 1'b1;
        wait_row_cycle(16, 25);  test_mode = 1'b0;
        wait_row_cycle(18, 25);  set_gain(1'b1);
        wait_row_cycle(19, 25);  set_gain(1'b0);

        // Reset in PRST of a pixel row, released in test mode and 2x
        wait_row_cycle(21, PRST + 1);
        reset_for(7, 1'b1, 1'b1);

        // Reset in XFER of a 2x test row, with Cc's part out, released in
        // pixel mode and 2x
        wait_row_cycle(2, XFER + 8);
        reset_for(5, 1'b0, 1'b1);

        // Reset in SHS of a 2x row while S_AZ is closed, released in 1x
        wait_row_cycle(2, 10);
        reset_for(3, 1'b0, 1'b0);

        wait_row_cycle(4, 0);
        @(negedge clk);

        $display("resets = %0d", resets);
        $display("rows_checked = %0d", rows_checked);
        $display("test_rows = %0d", test_rows);
        $display("priming_rows = %0d", priming_rows);
        $display("reads_checked = %0d", reads_checked);
        $display("dark_reads = %0d", dark_reads);
        $display("rows_2x = %0d", rows_2x);
        $display("reads_2x = %0d", reads_2x);
        $display("gain_changes = %0d", gain_changes);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog by cycle count
    initial begin
        repeat (60 * ROW_CYCLES) @(posedge clk);
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
