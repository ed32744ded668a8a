// Drives the whole-circuit bench logic with a made-up sensor whose answers are known.
// MODE 0: ideal (dec follows the input's sign)  1: inverted  2: dec stuck at 1
// MODE 3: ideal at the positive input, stuck at 0 at the negative one  4: the reverse of 3
// MODE 5: dec toggles every decision, so every calibration reverses
// MODE 6: ideal, but every fourth decision does not resolve and comes with the wrong dec
`timescale 1ns/1ps

module bench_cosim_tb;

    parameter int MODE    = 0;
    parameter int TIMEOUT = 4000;

    logic       clk = 1'b0;
    logic       dec = 1'b0;
    logic       ready = 1'b1;
    logic [7:0] outputs;
    logic       chop;
    logic       positive;
    logic       sign_dec;

    assign chop     = outputs[2];
    assign positive = !outputs[6];
    assign sign_dec = chop ^ positive;

    always #5 clk = ~clk;

    // the made-up sensor decides at the rising edge, as the latch does
    int decisions = 0;

    always @(posedge clk) begin
        decisions <= decisions + 1;
        ready     <= !(MODE == 6 && decisions % 4 == 3);
        case (MODE)
            0: dec <= sign_dec;
            1: dec <= ~sign_dec;
            2: dec <= 1'b1;
            3: dec <= positive ? sign_dec : 1'b0;
            4: dec <= positive ? 1'b0 : sign_dec;
            5: dec <= ~dec;
            6: dec <= (decisions % 4 == 3) ? ~sign_dec : sign_dec;
            default: dec <= 1'bx;
        endcase
    end

    bench_cosim #(
        .COUNTED(64),
        .MEAS_COUNTED(64),
        .RESET_CYCLES(4),
        .TIMEOUT(TIMEOUT)
    ) logic_under_test (
        .digital_in ({ready, dec, clk}),
        .digital_out(outputs)
    );

    // every start presets and pumps coarse, and the scanned done bit stays clear while a conversion runs
    int presets = 0;
    int coarse_pumped = 0;
    int done_while_busy = 0;
    logic preset_seen = 1'b0;

    always @(posedge clk) begin
        preset_seen <= outputs[5];
        if (outputs[5] && !preset_seen)
            presets <= presets + 1;
        if (outputs[3] && !outputs[4])
            coarse_pumped <= coarse_pumped + 1;
        if (logic_under_test.sensor_logic.sequencer.busy && logic_under_test.sensor_logic.sequencer.result[18])
            done_while_busy <= done_while_busy + 1;
    end

    initial begin
        #20000;
        $display("presets = %0d", presets);
        $display("coarse_pumped = %0d", coarse_pumped);
        $display("done_while_busy = %0d", done_while_busy);
        $finish;
    end

endmodule
