// Reset test of the sequencer: no output may be unknown after rst_n rises, with the clock stopped or running
`timescale 1ns/1ps

module reset_tb;

    logic clk     = 1'b0;
    logic running = 1'b0;
    logic rst_n   = 1'b1;
    logic start   = 1'bx;
    logic dec     = 1'bx;
    logic ready   = 1'bx;
    logic scan_en = 1'bx;
    logic scan_in = 1'bx;

    logic en, cal, chop, pump_en, fine, preset, busy, scan_out;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .dec(dec), .ready(ready), .scan_en(scan_en),
        .scan_in(scan_in), .en(en), .cal(cal), .chop(chop), .pump_en(pump_en), .fine(fine),
        .preset(preset), .busy(busy), .scan_out(scan_out)
    );

    // the clock stops low
    always #5 if (running || clk) clk = ~clk;

    int unknowns = 0;
    int checks   = 0;

    task automatic check_one(string name, logic value, string when);
        checks++;
        if (value === 1'bx || value === 1'bz) begin
            unknowns++;
            $display("unknown: %s %s", name, when);
        end
    endtask

    // Each output is checked on its own, because Icarus 13 calls a concatenation of zeros unknown.
    task automatic check_outputs(string when);
        check_one("en", en, when);
        check_one("cal", cal, when);
        check_one("chop", chop, when);
        check_one("pump_en", pump_en, when);
        check_one("fine", fine, when);
        check_one("preset", preset, when);
        check_one("busy", busy, when);
        check_one("scan_out", scan_out, when);
    endtask

    task automatic unknown_inputs();
        start   = 1'bx;
        dec     = 1'bx;
        ready   = 1'bx;
        scan_en = 1'bx;
        scan_in = 1'bx;
    endtask

    task automatic quiet_inputs();
        start   = 1'b0;
        dec     = 1'b0;
        ready   = 1'b0;
        scan_en = 1'b0;
        scan_in = 1'b0;
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
    endtask

    initial begin
        // clock stopped: rst_n falls and rises with no clock edge
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #1 check_outputs("after release, clock stopped");
        #10 quiet_inputs();
        running = 1'b1;
        repeat (4) @(posedge clk);
        #1 check_outputs("before a start, after the reset with the clock stopped");
        pulse_start();
        repeat (20) @(posedge clk);

        // clock running: rst_n falls and rises between edges, inputs unknown meanwhile
        #3 rst_n = 1'b0;
        unknown_inputs();
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        quiet_inputs();
        #1 check_outputs("after release, clock running");
        repeat (4) @(posedge clk);
        #1 check_outputs("before a start, after the reset with the clock running");
        pulse_start();
        repeat (4) @(posedge clk);
        running = 1'b0;

        $display("reset checks: %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
