// ----------------------------------------------------------------------------
// sequencer.sv   frame and row timing for the column readout
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic frame_start,
    input  logic expose_end,
    input  logic row_start,
    input  logic speed,
    output logic pr,
    output logic tck,
    output logic sel,
    output logic rstc,
    output logic rstoff,
    output logic k1,
    output logic k2,
    output logic shs,
    output logic shr,
    output logic slow,
    output logic otaen,
    output logic row_done,
    output logic busy
);

    // Phase lengths in 20 ns clocks. PR lasts 0.5 us and TCK 1 us. The
    // one-clock holds and breaks come on top of the row counts.
    localparam int PR_CLOCKS         = 25;
    localparam int TCK_CLOCKS        = 50;
    localparam int SIGNAL_CLOCKS     = 49;
    localparam int HARD_RESET_CLOCKS = 50;
    localparam int PRIME_CLOCKS      = 150;
    localparam int RAMP_FAST_CLOCKS  = 59;
    localparam int RAMP_SLOW_CLOCKS  = 349;
    localparam int RESET_READ_CLOCKS = 74;

    // ------------------------------------------------------------------------
    // Frame state
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        FRAME_IDLE,
        FRAME_PRIME,
        FRAME_PR,
        FRAME_EXPOSE,
        FRAME_TCK,
        FRAME_READ
    } frame_t;

    // ------------------------------------------------------------------------
    // Row phases
    // ------------------------------------------------------------------------

    // Every row output is decoded from this one register, so K1 and K2
    // cannot be on together and SHS or SHR cannot track while K1 is on.
    // A priming row enters at ROW_K2_OFF and leaves after ROW_K2_ON, so it
    // has a long hard reset and no samples.
    typedef enum logic [3:0] {
        ROW_IDLE,
        ROW_SIGNAL,
        ROW_SIGNAL_HOLD,
        ROW_K2_OFF,
        ROW_K1_ON,
        ROW_HARD_RESET,
        ROW_RAMP,
        ROW_RAMP_OFF,
        ROW_K1_OFF,
        ROW_K2_ON,
        ROW_RESET_READ,
        ROW_RESET_HOLD
    } row_t;

    frame_t     frame, frame_next;
    logic [5:0] frame_count, frame_count_next;
    row_t       row, row_next;
    logic [8:0] row_count, row_count_next;
    logic       slow_next;
    logic       priming, priming_next;
    logic       after_prime, after_prime_next;

    wire row_idle = (row == ROW_IDLE);
    wire frame_go = frame_start && row_idle && frame != FRAME_PR && frame != FRAME_TCK
                    && frame != FRAME_PRIME;
    wire row_go   = row_start && row_idle && frame == FRAME_READ;
    wire prime_go = frame == FRAME_PRIME && row_idle && !priming;

    // frame sequence
    always_comb begin
        frame_next       = frame;
        frame_count_next = frame_count;
        slow_next        = slow;
        after_prime_next = after_prime;

        // B is primed by a long hard reset after RESET_N and at every frame start
        if (frame_go) begin
            frame_next       = FRAME_PRIME;
            after_prime_next = 1'b1;
            slow_next        = speed;
        end else begin
            case (frame)
                FRAME_PRIME:
                    if (priming && row == ROW_K2_ON) begin
                        if (after_prime) frame_next = FRAME_PR;
                        else frame_next = FRAME_IDLE;
                        frame_count_next = 6'(PR_CLOCKS - 1);
                    end
                FRAME_PR:
                    if (frame_count == 0) frame_next = FRAME_EXPOSE;
                    else frame_count_next = frame_count - 1'b1;
                FRAME_EXPOSE:
                    if (expose_end) begin
                        frame_next       = FRAME_TCK;
                        frame_count_next = 6'(TCK_CLOCKS - 1);
                    end
                FRAME_TCK:
                    if (frame_count == 0) frame_next = FRAME_READ;
                    else frame_count_next = frame_count - 1'b1;
                default: ;
            endcase
        end
    end

    // row sequence
    always_comb begin
        row_next       = row;
        row_count_next = row_count;
        priming_next   = priming;

        case (row)
            ROW_IDLE:
                if (prime_go) begin
                    row_next     = ROW_K2_OFF;
                    priming_next = 1'b1;
                end else if (row_go) begin
                    row_next       = ROW_SIGNAL;
                    row_count_next = 9'(SIGNAL_CLOCKS - 1);
                end
            ROW_SIGNAL:
                if (row_count == 0) row_next = ROW_SIGNAL_HOLD;
                else row_count_next = row_count - 1'b1;
            ROW_SIGNAL_HOLD:
                row_next = ROW_K2_OFF;
            ROW_K2_OFF:
                row_next = ROW_K1_ON;
            ROW_K1_ON: begin
                row_next       = ROW_HARD_RESET;
                row_count_next = priming ? 9'(PRIME_CLOCKS - 1) : 9'(HARD_RESET_CLOCKS - 1);
            end
            ROW_HARD_RESET:
                if (row_count == 0) begin
                    row_next       = ROW_RAMP;
                    row_count_next = slow ? 9'(RAMP_SLOW_CLOCKS - 1) : 9'(RAMP_FAST_CLOCKS - 1);
                end else begin
                    row_count_next = row_count - 1'b1;
                end
            ROW_RAMP:
                if (row_count == 0) row_next = ROW_RAMP_OFF;
                else row_count_next = row_count - 1'b1;
            ROW_RAMP_OFF:
                row_next = ROW_K1_OFF;
            ROW_K1_OFF:
                row_next = ROW_K2_ON;
            ROW_K2_ON:
                if (priming) begin
                    row_next     = ROW_IDLE;
                    priming_next = 1'b0;
                end else begin
                    row_next       = ROW_RESET_READ;
                    row_count_next = 9'(RESET_READ_CLOCKS - 1);
                end
            ROW_RESET_READ:
                if (row_count == 0) row_next = ROW_RESET_HOLD;
                else row_count_next = row_count - 1'b1;
            default:
                row_next = ROW_IDLE;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers and outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame       <= FRAME_PRIME;
            frame_count <= '0;
            row         <= ROW_IDLE;
            row_count   <= '0;
            slow        <= 1'b0;
            priming     <= 1'b0;
            after_prime <= 1'b0;
            otaen       <= 1'b0;
            pr          <= 1'b0;
            tck         <= 1'b0;
            sel         <= 1'b0;
            rstc        <= 1'b0;
            rstoff      <= 1'b0;
            k1          <= 1'b0;
            k2          <= 1'b0;
            shs         <= 1'b0;
            shr         <= 1'b0;
            row_done    <= 1'b0;
            busy        <= 1'b0;
        end else begin
            frame       <= frame_next;
            frame_count <= frame_count_next;
            row         <= row_next;
            row_count   <= row_count_next;
            slow        <= slow_next;
            priming     <= priming_next;
            after_prime <= after_prime_next;

            pr     <= (frame_next == FRAME_PR);
            tck    <= (frame_next == FRAME_TCK);
            sel    <= (row_next != ROW_IDLE);
            busy   <= (row_next != ROW_IDLE);
            k2     <= (row_next == ROW_SIGNAL)     || (row_next == ROW_SIGNAL_HOLD) ||
                      (row_next == ROW_K2_ON)      || (row_next == ROW_RESET_READ)  ||
                      (row_next == ROW_RESET_HOLD);
            k1     <= (row_next == ROW_K1_ON)      || (row_next == ROW_HARD_RESET)  ||
                      (row_next == ROW_RAMP)       || (row_next == ROW_RAMP_OFF);
            rstc   <= (row_next == ROW_HARD_RESET);
            rstoff <= (row_next == ROW_RAMP_OFF);
            otaen  <= (row_next == ROW_K2_OFF)     || (row_next == ROW_K1_ON)       ||
                      (row_next == ROW_HARD_RESET) || (row_next == ROW_RAMP)        ||
                      (row_next == ROW_RAMP_OFF);
            shs    <= (row_next == ROW_SIGNAL);
            shr    <= (row_next == ROW_RESET_READ);

            row_done <= (row == ROW_RESET_HOLD) && !priming;
        end
    end

endmodule
