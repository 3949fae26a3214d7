// ----------------------------------------------------------------------------
// sequencer_cosim.sv   sequencer ports packed for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector by position, so the ports
// are packed here in a fixed order that the deck repeats.
module sequencer_cosim (
    input  logic [5:0]  controls,
    output logic [12:0] outputs
);

    sequencer core (
        .clk         (controls[5]),
        .reset_n     (controls[4]),
        .frame_start (controls[3]),
        .expose_end  (controls[2]),
        .row_start   (controls[1]),
        .speed       (controls[0]),
        .pr          (outputs[12]),
        .tck         (outputs[11]),
        .sel         (outputs[10]),
        .rstc        (outputs[9]),
        .rstoff      (outputs[8]),
        .k1          (outputs[7]),
        .k2          (outputs[6]),
        .shs         (outputs[5]),
        .shr         (outputs[4]),
        .slow        (outputs[3]),
        .otaen       (outputs[2]),
        .row_done    (outputs[1]),
        .busy        (outputs[0])
    );

endmodule
