// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv   unknown and floating outputs around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       running = 1'b0;
    logic       reset_n;
    logic [3:0] controls;
    wire        frame_start, expose_end, row_start, speed;
    wire [12:0] outputs;

    assign {frame_start, expose_end, row_start, speed} = controls;

    always #10 if (running) clk = ~clk;

    sequencer dut (
        .clk         (clk),
        .reset_n     (reset_n),
        .frame_start (frame_start),
        .expose_end  (expose_end),
        .row_start   (row_start),
        .speed       (speed),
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

    function automatic string output_name(input int i);
        case (i)
            0:       return "busy";
            1:       return "row_done";
            2:       return "otaen";
            3:       return "slow";
            4:       return "shr";
            5:       return "shs";
            6:       return "k2";
            7:       return "k1";
            8:       return "rstoff";
            9:       return "rstc";
            10:      return "sel";
            11:      return "tck";
            default: return "pr";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Unknown output count
    // ------------------------------------------------------------------------
    int unknown = 0;
    int checks  = 0;

    // Counts every output bit that is x or z, once for each check.
    task automatic check_outputs(input string when);
        checks++;
        for (int i = 0; i < 13; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                if (unknown <= 40)
                    $display("UNKNOWN %0t ns: %s is %b %s", $time, output_name(i), outputs[i], when);
            end
    endtask

    task automatic clocks_checked(input int n, input string when);
        repeat (n) begin
            @(negedge clk);
            check_outputs(when);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        reset_n  = 1'b1;
        controls = '0;

        // reset with the clock stopped
        #5 reset_n = 1'b0;
        #5 check_outputs("in reset, clock stopped");
        controls = 4'b1111;
        #5 check_outputs("in reset, clock stopped, inputs high");

        // reset with the clock running and the inputs moving
        controls = '0;
        running  = 1'b1;
        for (int n = 0; n < 32; n++) begin
            @(negedge clk);
            controls = 4'(n);
            check_outputs("in reset, clock running");
        end

        // release, then a frame of one row at each speed
        controls = '0;
        @(negedge clk);
        reset_n = 1'b1;
        check_outputs("at release");
        clocks_checked(300, "after release");
        for (int s = 0; s < 2; s++) begin
            controls = {3'b100, 1'(s)};
            clocks_checked(1, "at frame start");
            controls = {3'b000, 1'(s)};
            clocks_checked(600, "in the priming row and the exposure");
            controls = {3'b010, 1'(s)};
            clocks_checked(1, "at exposure end");
            controls = {3'b000, 1'(s)};
            clocks_checked(80, "in TCK");
            controls = {3'b001, 1'(s)};
            clocks_checked(1, "at row start");
            controls = {3'b000, 1'(s)};
            clocks_checked(300, "in a row");
        end

        // reset asserted inside a row, between clock edges
        @(posedge clk);
        #7 reset_n = 1'b0;
        #1 check_outputs("just after reset inside a row");
        clocks_checked(10, "in reset after a row was cut");

        // second release and a priming row
        reset_n = 1'b1;
        check_outputs("at the second release");
        clocks_checked(300, "after the second release");

        $display("%0d checks made", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("sequencer_reset_tb finished");
        $finish;
    end

    initial begin
        #1_000_000;
        $fatal(1, "sequencer_reset_tb timed out");
    end

endmodule
