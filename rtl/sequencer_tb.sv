// ----------------------------------------------------------------------------
// sequencer_tb.sv   self-checking bench of the row and frame timing
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Reference row timing in 20 ns clocks
    // ------------------------------------------------------------------------
    localparam int SIGNAL_READ = 50;     // 1.0 us
    localparam int BREAK       = 2;      // 40 ns
    localparam int HARD_RESET  = 50;     // 1.0 us
    localparam int RAMP_1US    = 60;     // 1.2 us
    localparam int RAMP_6US    = 350;    // 7.0 us
    localparam int RESET_READ  = 75;     // 1.5 us
    localparam int PRIME_RESET = 150;    // 3 us or more

    // A sample switch opens at the start of its phase's last clock, so the
    // sample is held before K2 or SEL moves.
    localparam int SHS_TRACK   = SIGNAL_READ - 1;
    localparam int SHR_TRACK   = RESET_READ - 1;

    localparam int RESPONSE    = 4;      // clocks from a request to its answer
    localparam int ROW_LIMIT   = 1000;
    localparam int PULSE_LIMIT = 200;

    typedef enum int {NO_ROW, READ_ROW, PRIME_ROW} row_kind_t;
    localparam int ANY_SPEED = -1;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic clk = 1'b0;
    logic reset_n, speed;
    logic [2:0] requests;
    wire  frame_start, expose_end, row_start;
    wire  pr, tck, sel, rstc, rstoff, k1, k2, shs, shr, slow, otaen, row_done, busy;

    // request and output positions for the helper tasks
    localparam int FRAME_START = 2;
    localparam int EXPOSE_END  = 1;
    localparam int ROW_START   = 0;
    localparam int PR_BIT      = 12;
    localparam int TCK_BIT     = 11;
    localparam int SEL_BIT     = 10;

    assign {frame_start, expose_end, row_start} = requests;

    always #10 clk = ~clk;

    sequencer dut (
        .clk         (clk),
        .reset_n     (reset_n),
        .frame_start (frame_start),
        .expose_end  (expose_end),
        .row_start   (row_start),
        .speed       (speed),
        .pr          (pr),
        .tck         (tck),
        .sel         (sel),
        .rstc        (rstc),
        .rstoff      (rstoff),
        .k1          (k1),
        .k2          (k2),
        .shs         (shs),
        .shr         (shr),
        .slow        (slow),
        .otaen       (otaen),
        .row_done    (row_done),
        .busy        (busy)
    );

    wire [12:0] outputs = {pr, tck, sel, rstc, rstoff, k1, k2, shs, shr, slow, otaen,
                           row_done, busy};

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;

    // Every failure is counted, and the first ones are printed.
    localparam int PRINT_LIMIT = 40;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL %0t ns: %s", $time, what);
        if (failures == PRINT_LIMIT) $display("further failures are counted only");
    endtask

    task automatic check_length(input string phase, input int measured, input int reference);
        if (measured != reference)
            fail($sformatf("%s lasts %0d clocks, reference %0d", phase, measured, reference));
    endtask

    // ------------------------------------------------------------------------
    // Monitor, sampled between clock edges
    // ------------------------------------------------------------------------
    row_kind_t expected_kind  = NO_ROW;
    int        expected_speed = ANY_SPEED;
    logic      checking       = 1'b0;

    logic p_sel, p_rstc, p_rstoff, p_k1, p_k2, p_shs, p_shr, p_otaen, p_pr, p_tck, p_row_done;
    int   pr_pulses, tck_pulses, rows_done, rows_seen;
    int   pr_length, tck_length, pr_clocks, tck_clocks;

    // one row's events, in clocks from SEL rising (-1 while not seen)
    bit        in_row;
    row_kind_t kind;
    logic      row_slow;
    int        ramp;
    int        t, shs_rise, shs_fall, k2_fall, k1_rise, rstc_rise, rstc_fall, k1_fall;
    int        k2_back, shr_rise, shr_fall, rstoff_at, otaen_rise, otaen_fall;
    int        shs_rises, shr_rises, rstc_rises, k1_rises, rstoff_clocks;
    bit        window;

    task automatic begin_row();
        in_row   = 1'b1;
        t        = 0;
        kind     = expected_kind;
        row_slow = slow;

        // the ramp follows the speed latched at frame start, or SLOW where
        // no speed is known (the priming row after RESET_N)
        if (expected_speed == ANY_SPEED) ramp = slow ? RAMP_6US : RAMP_1US;
        else ramp = expected_speed != 0 ? RAMP_6US : RAMP_1US;
        if (kind == NO_ROW) fail("SEL rose with no row requested");
        else if (expected_speed != ANY_SPEED && slow !== expected_speed[0])
            fail($sformatf("row runs with SLOW %b, frame latched SPEED %0d", slow, expected_speed));
        expected_kind = NO_ROW;
        rows_seen++;

        shs_rise      = -1;
        shs_fall      = -1;
        k2_fall       = -1;
        k1_rise       = -1;
        rstc_rise     = -1;
        rstc_fall     = -1;
        k1_fall       = -1;
        k2_back       = -1;
        shr_rise      = -1;
        shr_fall      = -1;
        rstoff_at     = -1;
        otaen_rise    = -1;
        otaen_fall    = -1;
        shs_rises     = 0;
        shr_rises     = 0;
        rstc_rises    = 0;
        k1_rises      = 0;
        rstoff_clocks = 0;
    endtask

    task automatic row_clock();
        if (shs && !p_shs)       begin shs_rises++;  shs_rise  = t; end
        if (!shs && p_shs)       shs_fall = t;
        if (shr && !p_shr)       begin shr_rises++;  shr_rise  = t; end
        if (!shr && p_shr)       shr_fall = t;
        if (rstc && !p_rstc)     begin rstc_rises++; rstc_rise = t; end
        if (!rstc && p_rstc)     rstc_fall = t;
        if (k1 && !p_k1)         begin k1_rises++;   k1_rise   = t; end
        if (!k1 && p_k1)         k1_fall = t;
        if (!k2 && k2_fall < 0 && (kind == READ_ROW ? p_k2 && t > 0 : t == 0)) k2_fall = t;
        if (k2 && !p_k2 && k1_fall >= 0) k2_back = t;
        if (otaen && !p_otaen)   otaen_rise = t;
        if (!otaen && p_otaen)   otaen_fall = t;
        if (rstoff)              begin rstoff_clocks++; rstoff_at = t; end

        // OTAEN's window runs from the first break to the end of the ramp,
        // on the reference's clocks in a read row and on K1 in a priming row
        // (whose hard reset has no fixed length).
        if (kind == READ_ROW)
            window = t >= SIGNAL_READ
                     && t < SIGNAL_READ + BREAK + HARD_RESET + ramp;
        else
            window = k1_fall < 0;

        // every clock
        if (k1 && k2)
            fail("K1 and K2 on together");
        if ((shs || shr) && (rstc || k1 || rstoff || (rstc_rise >= 0 && k1_fall < 0)))
            fail("a sample switch tracks during the hard reset or the ramp");
        if (otaen && !window)
            fail($sformatf("OTAEN on at clock %0d of the row, outside its window", t));
        if (!otaen && window)
            fail($sformatf("OTAEN off at clock %0d of the row, inside its window", t));
        if (otaen && !p_otaen && (shs || (kind == READ_ROW && shs_fall < 0)))
            fail("OTAEN rises before SHS opens");
        if (rstoff && !(k1 && !rstc && rstc_fall >= 0))
            fail("RSTOFF high outside the ramp");
        if (slow !== row_slow)
            fail("SLOW changes within a row");
    endtask

    task automatic end_row();
        in_row = 1'b0;

        // phases common to both kinds
        if (k2_fall < 0 || k1_rise < 0 || rstc_rise < 0 || rstc_fall < 0 || k1_fall < 0
            || k2_back < 0)
            fail($sformatf("row ends at clock %0d with a phase missing", t));
        else begin
            if (rstc_rises != 1 || k1_rises != 1)
                fail($sformatf("RSTC rose %0d and K1 %0d times in one row", rstc_rises, k1_rises));
            check_length("first break", rstc_rise - k2_fall, BREAK);
            if (!(k1_rise > k2_fall && k1_rise <= rstc_rise))
                fail("first break is not K2 off, then K1 on");
            check_length("ramp", k1_fall - rstc_fall, ramp);
            if (!(k2_back > k1_fall && k2_back - k1_fall <= BREAK))
                fail("second break is not K1 off, then K2 on");
            check_length("RSTOFF", rstoff_clocks, 1);
            if (rstoff_at != k1_fall - 1)
                fail("RSTOFF is not in the last clock of the ramp");
            if (otaen_fall != k1_fall)
                fail("OTAEN does not end with the ramp");

            if (kind == READ_ROW) begin
                if (shs_rises != 1 || shr_rises != 1 || shs_rise != 0 || shs_fall < 0
                    || shr_rise < 0 || shr_fall < 0)
                    fail("read row without one SHS and one SHR sample");
                else begin
                    check_length("signal read",  k2_fall,               SIGNAL_READ);
                    check_length("SHS tracking", shs_fall - shs_rise,   SHS_TRACK);
                    check_length("hard reset",   rstc_fall - rstc_rise, HARD_RESET);
                    check_length("second break", shr_rise - k1_fall,    BREAK);
                    check_length("reset read",   t - shr_rise,          RESET_READ);
                    check_length("SHR tracking", shr_fall - shr_rise,   SHR_TRACK);
                    if (k2_back > shr_rise) fail("SHR tracks before K2 is back on");
                    if (otaen_rise != k2_fall) fail("OTAEN does not rise at the first break");
                end
            end else if (kind == PRIME_ROW) begin
                if (shs_rises != 0 || shr_rises != 0) fail("priming row takes a sample");
                if (rstc_fall - rstc_rise < PRIME_RESET)
                    fail($sformatf("priming hard reset lasts %0d clocks, reference %0d or more",
                                   rstc_fall - rstc_rise, PRIME_RESET));
                check_length("priming row's second break", t - k1_fall, BREAK);
            end
        end
    endtask

    always @(negedge clk) begin
        if (checking) begin
            if ($isunknown(outputs)) fail($sformatf("unknown output %b", outputs));

            if (sel && !p_sel) begin_row();
            if (in_row) begin
                if (sel) row_clock();
                else end_row();
            end
            if (in_row) t++;

            // global pulses
            if (pr && !p_pr)             begin pr_pulses++;  pr_clocks  = 0; end
            if (tck && !p_tck)           begin tck_pulses++; tck_clocks = 0; end
            if (pr)                      pr_clocks++;
            if (tck)                     tck_clocks++;
            if (!pr && p_pr)             pr_length  = pr_clocks;
            if (!tck && p_tck)           tck_length = tck_clocks;
            if (row_done && !p_row_done) rows_done++;
            if ((pr || tck) && sel)      fail("PR or TCK during a row");
            if (pr && tck)               fail("PR and TCK together");
            if (otaen && !sel)           fail("OTAEN on outside a row");
        end
        {p_sel, p_rstc, p_rstoff, p_k1, p_k2, p_shs, p_shr, p_otaen} =
            {sel, rstc, rstoff, k1, k2, shs, shr, otaen};
        {p_pr, p_tck, p_row_done} = {pr, tck, row_done};
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers, all at the falling clock edge
    // ------------------------------------------------------------------------
    task automatic clocks(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic pulse(input int request);
        requests[request] = 1'b1;
        @(negedge clk);
        requests[request] = 1'b0;
    endtask

    // Waits for a level on one output and fails after limit clocks.
    task automatic wait_for(input string what, input int line, input logic level,
                            input int limit);
        int n;

        n = 0;
        while (outputs[line] !== level && n < limit) begin
            @(negedge clk);
            n++;
        end
        if (outputs[line] !== level)
            fail($sformatf("%s not seen within %0d clocks", what, limit));
    endtask

    task automatic expect_quiet(input string what, input int n);
        repeat (n) begin
            @(negedge clk);
            if (sel || pr || tck) fail($sformatf("activity during %s", what));
        end
    endtask

    task automatic read_row(input int row_speed);
        int done_before;

        done_before    = rows_done;
        expected_kind  = READ_ROW;
        expected_speed = row_speed;
        pulse(ROW_START);
        wait_for("row start", SEL_BIT, 1'b1, RESPONSE);
        wait_for("row end", SEL_BIT, 1'b0, ROW_LIMIT);
        clocks(3);
        if (rows_done - done_before != 1)
            fail($sformatf("%0d ROW_DONE pulses after one row", rows_done - done_before));
        expected_kind = NO_ROW;
    endtask

    // One frame of two rows. With toggle, SPEED is inverted during the first
    // row's hard reset and again during the second row's ramp, and neither
    // row may follow it.
    task automatic run_frame(input logic frame_speed, input bit toggle);
        int pr_before, tck_before;

        pr_before  = pr_pulses;
        tck_before = tck_pulses;

        if (toggle) $display("frame at SPEED %b, SPEED toggled within", frame_speed);
        else $display("frame at SPEED %b", frame_speed);
        speed          = frame_speed;
        expected_kind  = PRIME_ROW;
        expected_speed = frame_speed;
        pulse(FRAME_START);
        wait_for("frame's priming row", SEL_BIT, 1'b1, RESPONSE);
        wait_for("priming row end", SEL_BIT, 1'b0, ROW_LIMIT);
        wait_for("PR", PR_BIT, 1'b1, RESPONSE);
        wait_for("PR end", PR_BIT, 1'b0, PULSE_LIMIT);

        // rows are not read during the exposure
        pulse(ROW_START);
        expect_quiet("the exposure", 20);
        if (pr_pulses - pr_before != 1) fail("frame start without one PR pulse");

        pulse(EXPOSE_END);
        wait_for("TCK", TCK_BIT, 1'b1, RESPONSE);
        wait_for("TCK end", TCK_BIT, 1'b0, PULSE_LIMIT);
        if (tck_pulses - tck_before != 1) fail("exposure end without one TCK pulse");
        clocks(5);

        for (int r = 0; r < 2; r++) begin
            if (toggle) fork
                read_row(frame_speed);
                begin
                    clocks(r == 0 ? 80 : 140);
                    speed = ~speed;
                end
            join
            else read_row(frame_speed);
            clocks(4);
        end

        if (pr_pulses - pr_before != 1 || tck_pulses - tck_before != 1)
            fail("PR or TCK pulsed during the rows");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        pr_pulses   = 0;
        tck_pulses  = 0;
        rows_done   = 0;
        rows_seen   = 0;
        pr_length   = 0;
        tck_length  = 0;
        pr_clocks   = 0;
        tck_clocks  = 0;
        in_row      = 1'b0;
        reset_n     = 1'b0;
        requests    = '0;
        speed       = 1'b0;
        clocks(5);
        checking    = 1'b1;

        // priming row after RESET_N, before any frame
        $display("priming after RESET_N");
        expected_kind  = PRIME_ROW;
        expected_speed = ANY_SPEED;
        reset_n        = 1'b1;
        wait_for("priming row after RESET_N", SEL_BIT, 1'b1, RESPONSE);
        wait_for("priming row end", SEL_BIT, 1'b0, ROW_LIMIT);
        clocks(3);
        if (rows_done != 0) fail("ROW_DONE after the priming row");
        pulse(ROW_START);
        expect_quiet("the wait for the first frame", 20);

        run_frame(1'b0, 1'b1);
        run_frame(1'b1, 1'b1);
        run_frame(1'b0, 1'b0);

        if (rows_seen != 10) fail($sformatf("%0d rows seen, 10 expected", rows_seen));
        $display("PR lasts %0d clocks, TCK %0d", pr_length, tck_length);
        $display("failures = %0d", failures);
        $display("sequencer_tb finished");
        $finish;
    end

    // the whole sequence takes about 71 us
    initial begin
        #1_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $fatal(1, "sequencer_tb timed out");
    end

endmodule
