// ----------------------------------------------------------------------------
// column_rows.sv   sequencer with a two-row decoder for the column bench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The bench's row decoder selects row 0 or row 1 and advances at the end of
// every row, so the priming row after reset resets row 0 and the one at frame
// start resets row 1.
// hold stops the clock, so the measured signal phase can be stretched.
module column_rows (
    input  logic [6:0]  controls,
    output logic [13:0] outputs
);

    logic clk, reset_n, frame_start, expose_end, row_start, speed, hold;
    logic pr, tck, sel, rstc, rstoff, k1, k2, shs, shr, slow, otaen, row_done, busy;
    logic row;

    assign {clk, reset_n, frame_start, expose_end, row_start, speed, hold} = controls;

    wire clock = clk & ~hold;

    sequencer core (
        .clk         (clock),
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

    // row pointer, advanced at the end of every row, priming rows included
    logic busy_q;
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            row    <= 1'b0;
            busy_q <= 1'b0;
        end else begin
            busy_q <= busy;
            if (busy_q && !busy) row <= ~row;
        end

    assign outputs = {pr, tck, sel & ~row, sel & row, rstc, rstoff,
                      k1, k2, shs, shr, slow, otaen, row_done, row};

endmodule
