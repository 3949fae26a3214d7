// ----------------------------------------------------------------------------
// sequencer_cosim.sv   sequencer ports packed for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector by position, so the ports
// are packed here in a fixed order that the deck repeats.
module sequencer_cosim (
    input  logic [5:0]  controls,
    output logic [11:0] outputs
);

    sequencer core (
        .clk         (controls[5]),
        .reset_n     (controls[4]),
        .frame_start (controls[3]),
        .expose_end  (controls[2]),
        .row_start   (controls[1]),
        .speed       (controls[0]),
        .pr          (outputs[11]),
        .tck         (outputs[10]),
        .sel         (outputs[9]),
        .rstc        (outputs[8]),
        .rstoff      (outputs[7]),
        .k1          (outputs[6]),
        .k2          (outputs[5]),
        .shs         (outputs[4]),
        .shr         (outputs[3]),
        .slow        (outputs[2]),
        .row_done    (outputs[1]),
        .busy        (outputs[0])
    );

endmodule
