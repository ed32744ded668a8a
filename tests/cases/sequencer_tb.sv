// Drives the sequencer with a scripted sensor and prints what it pumped, counted and scanned out.
// Calibration decisions by MODE, as a function of the period (0 is the first) and the resolved pumped
// decisions i before this one in that period:
// MODE 0: every period toggles
// MODE 1: the first period toggles while coarse and holds 0 while fine (its last coarse decision is 1)
// MODE 2: as 1, but the last fine decision is 1
// MODE 3: period 1 holds 1 except its decision 39 (the 40th), the rest toggle
// MODE 4: period 1 holds 1 except its decision 38 (the 39th), the rest toggle
// MODE 5: period 1 goes 1, 0, 1, 1, 1 and so on, the rest toggle
// MODE 6: period 1 holds 1 for 8 decisions, 0 for 4, then 1, the rest toggle
// MODE 7: the first period toggles and later periods hold 1, but every fifth pumped decision does not
//         resolve and comes with the other dec
// MODE 8: every period toggles, every fourth counted decision and every decision neither counted nor
//         pumped does not resolve
// Resolved counted decision k is a one when k is a multiple of 3, and an unresolved one is always a one.
`timescale 1ns/1ps

module sequencer_tb;

    parameter int MODE = 0;

    localparam int PRESET_CYCLES = 6;
    localparam int FIRST_CAL     = 40;
    localparam int FINE_LAST     = 12;
    localparam int CAL_CYCLES    = 10;
    localparam int MEAS_COUNTED  = 16;
    localparam int BLANK         = 2;
    localparam int COUNTED       = 48;
    localparam int RESULT_BITS   = 19;
    localparam int LIMIT         = 1000;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic start   = 1'b0;
    logic dec     = 1'b0;
    logic ready   = 1'b0;
    logic scan_en = 1'b0;
    logic en;
    logic cal;
    logic chop;
    logic pump_en;
    logic fine;
    logic preset;
    logic busy;
    logic scan_out;

    sequencer #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .CAL_CYCLES(CAL_CYCLES),
        .MEAS_COUNTED(MEAS_COUNTED),
        .BLANK(BLANK),
        .COUNTED(COUNTED)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .dec     (dec),
        .ready   (ready),
        .scan_en (scan_en),
        .scan_in (1'b0),
        .en      (en),
        .cal     (cal),
        .chop    (chop),
        .pump_en (pump_en),
        .fine    (fine),
        .preset  (preset),
        .busy    (busy),
        .scan_out(scan_out)
    );

    always #5 clk = ~clk;

    function automatic logic cal_decision(int period, int i);
        case (MODE)
            1: return (period == 0 && i >= FIRST_CAL - FINE_LAST) ? 1'b0 : 1'(i % 2);
            2: return (period == 0 && i >= FIRST_CAL - FINE_LAST) ? (i == FIRST_CAL - 1) : 1'(i % 2);
            3: return (period == 1) ? (i != FIRST_CAL - 1) : 1'(i % 2);
            4: return (period == 1) ? (i != FIRST_CAL - 2) : 1'(i % 2);
            5: return (period == 1) ? (i != 1) : 1'(i % 2);
            6: return (period == 1) ? (i < 8 || i >= 12) : 1'(i % 2);
            7: return (period == 0) ? 1'(i % 2) : 1'b1;
            default: return 1'(i % 2);
        endcase
    endfunction

    // bookkeeping of the decision made at each rising edge, under the controls applied to it
    int   period = -1;
    int   pumped_index = 0;
    int   pump_cycles = 0;
    int   counted_cycles = 0;
    int   counted_resolved = 0;
    int   counted_chop = 0;
    int   coarse_pumped = 0;
    int   fine_pumped_first = 0;
    int   coarse_later = 0;
    int   fine_rise = -1;
    int   preset_edges = -1;
    int   busy_cycles = 0;
    int   cal_pumped[$];
    int   cal_cycles[$];
    logic cal_seen = 1'b0;
    logic resolve;
    logic decision;

    always @(posedge clk) begin
        cal_seen <= cal;
        if (busy)
            busy_cycles <= busy_cycles + 1;
        if (preset || preset_edges >= 0)
            preset_edges = preset_edges + 1;
        if (fine && fine_rise < 0 && preset_edges >= 0)
            fine_rise = preset_edges;

        // a new calibration period
        if (cal && !cal_seen) begin
            if (period > 0) begin
                cal_pumped.push_back(pumped_index);
                cal_cycles.push_back(pump_cycles);
            end
            period       = period + 1;
            pumped_index = 0;
            pump_cycles  = 0;
        end

        if (pump_en) begin
            resolve  = !(MODE == 7 && pump_cycles % 5 == 4);
            decision = cal_decision(period, pumped_index);
            if (!resolve)
                decision = !decision;
            pump_cycles = pump_cycles + 1;
            if (resolve) begin
                pumped_index = pumped_index + 1;
                if (!fine)
                    coarse_pumped = coarse_pumped + (period == 0);
                if (fine && period == 0)
                    fine_pumped_first = fine_pumped_first + 1;
                if (!fine && period > 0)
                    coarse_later = coarse_later + 1;
            end
        end else if (dut.counting) begin
            resolve  = !(MODE == 8 && counted_cycles % 4 == 3);
            decision = chop ^ (!resolve || counted_resolved % 3 == 0);
            counted_cycles = counted_cycles + 1;
            if (resolve) begin
                counted_resolved = counted_resolved + 1;
                counted_chop     = counted_chop + chop;
            end
        end else begin
            resolve  = (MODE != 8);
            decision = 1'b1;
        end

        dec   <= decision;
        ready <= resolve;
    end

    logic [RESULT_BITS-1:0] word = '0;
    int waited;

    initial begin
        // rst_n rises through a clock edge, so the flops leave X
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;

        for (waited = 0; waited < LIMIT; waited++) begin
            @(posedge clk);
            if (busy === 1'b0)
                break;
        end
        if (waited == LIMIT) begin
            $display("no result within %0d cycles", LIMIT);
            $finish;
        end

        // the last period is still open
        if (period > 0) begin
            cal_pumped.push_back(pumped_index);
            cal_cycles.push_back(pump_cycles);
        end

        // the first falling edge with scan_en high loads the word, each later one shifts it
        scan_en <= 1'b1;
        @(posedge clk);
        for (int bit_index = 0; bit_index < RESULT_BITS; bit_index++) begin
            word[bit_index] = scan_out;
            @(posedge clk);
        end
        scan_en <= 1'b0;

        $display("coarse_pumped = %0d", coarse_pumped);
        $display("fine_pumped_first = %0d", fine_pumped_first);
        $display("coarse_later = %0d", coarse_later);
        $display("fine_rise = %0d", fine_rise);
        $display("fine_idle = %0d", fine);
        for (int index = 0; index < cal_pumped.size(); index++) begin
            $display("cal_pumped = %0d", cal_pumped[index]);
            $display("cal_cycles = %0d", cal_cycles[index]);
        end
        $display("counted_cycles = %0d", counted_cycles);
        $display("counted_resolved = %0d", counted_resolved);
        $display("counted_chop = %0d", counted_chop);
        $display("busy_cycles = %0d", busy_cycles);
        $display("ones = %0d", word[16:0]);
        $display("flag = %0d", word[17]);
        $display("done = %0d", word[18]);
        $finish;
    end

endmodule
