// Self-checking bench of the sequencer around the real-number model: two instances on one scan chain
`timescale 1ns/1ps

module logic_tb;

    parameter int PRESET_CYCLES = 128;
    parameter int FIRST_CAL     = 256;
    parameter int FINE_LAST     = 64;
    parameter int CAL_CYCLES    = 32;
    parameter int MEAS_COUNTED  = 128;
    parameter int BLANK         = 4;
    parameter int COUNTED       = 65536;

    localparam int QUARTER     = MEAS_COUNTED / 4;
    localparam int RESULT_BITS = 19;
    localparam int PERIODS     = COUNTED / MEAS_COUNTED;

    // Every wait is bounded by cycles. A conversion whose every calibration period runs to FIRST_CAL
    // with half of its decisions unresolved fits twice over.
    localparam int CONVERSION_LIMIT = 4 * (PRESET_CYCLES + PERIODS * (2 * FIRST_CAL + 2 * MEAS_COUNTED + 8 * BLANK + 16));
    localparam int SHORT_WAIT       = 4 * (FIRST_CAL + MEAS_COUNTED + 4 * BLANK + 8);

    logic clk     = 1'b0;
    logic rst_n   = 1'b1;
    logic scan_en = 1'b0;
    logic scan_in = 1'b1;
    logic start_a = 1'b0;
    logic start_b = 1'b0;
    logic block_a = 1'b0;
    real  vin_a   = 0.0;
    real  vin_b   = 0.0;

    logic en_a, cal_a, chop_a, pump_en_a, fine_a, preset_a, busy_a, scan_out_a, dec_a, ready_a;
    logic en_b, cal_b, chop_b, pump_en_b, fine_b, preset_b, busy_b, scan_out_b, dec_b, ready_b;

    // en into the analog top of a, which a case may hold low behind the sequencer's back
    wire analog_en_a = en_a && !block_a;

    always #5 clk = ~clk;

    // instance a, then instance b, whose scan_in is a's scan_out

    sequencer #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .CAL_CYCLES(CAL_CYCLES),
        .MEAS_COUNTED(MEAS_COUNTED),
        .BLANK(BLANK),
        .COUNTED(COUNTED)
    ) dut_a (
        .clk(clk), .rst_n(rst_n), .start(start_a), .dec(dec_a), .ready(ready_a), .scan_en(scan_en),
        .scan_in(scan_in), .en(en_a), .cal(cal_a), .chop(chop_a), .pump_en(pump_en_a), .fine(fine_a),
        .preset(preset_a), .busy(busy_a), .scan_out(scan_out_a)
    );

    tsuba_model model_a (
        .clk(clk), .en(analog_en_a), .cal(cal_a), .chop(chop_a), .pump_en(pump_en_a), .fine(fine_a),
        .preset(preset_a), .vin_uv(vin_a), .dec(dec_a), .ready(ready_a)
    );

    scoreboard #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .CAL_CYCLES(CAL_CYCLES),
        .MEAS_COUNTED(MEAS_COUNTED),
        .BLANK(BLANK),
        .COUNTED(COUNTED),
        .NAME("a")
    ) board_a (
        .clk(clk), .rst_n(rst_n), .start(start_a), .scan_en(scan_en), .scan_in(scan_in), .dec(dec_a),
        .ready(ready_a), .en(en_a), .cal(cal_a), .chop(chop_a), .pump_en(pump_en_a), .fine(fine_a),
        .preset(preset_a), .busy(busy_a), .scan_out(scan_out_a)
    );

    sequencer #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .CAL_CYCLES(CAL_CYCLES),
        .MEAS_COUNTED(MEAS_COUNTED),
        .BLANK(BLANK),
        .COUNTED(COUNTED)
    ) dut_b (
        .clk(clk), .rst_n(rst_n), .start(start_b), .dec(dec_b), .ready(ready_b), .scan_en(scan_en),
        .scan_in(scan_out_a), .en(en_b), .cal(cal_b), .chop(chop_b), .pump_en(pump_en_b), .fine(fine_b),
        .preset(preset_b), .busy(busy_b), .scan_out(scan_out_b)
    );

    tsuba_model model_b (
        .clk(clk), .en(en_b), .cal(cal_b), .chop(chop_b), .pump_en(pump_en_b), .fine(fine_b),
        .preset(preset_b), .vin_uv(vin_b), .dec(dec_b), .ready(ready_b)
    );

    scoreboard #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .CAL_CYCLES(CAL_CYCLES),
        .MEAS_COUNTED(MEAS_COUNTED),
        .BLANK(BLANK),
        .COUNTED(COUNTED),
        .NAME("b")
    ) board_b (
        .clk(clk), .rst_n(rst_n), .start(start_b), .scan_en(scan_en), .scan_in(scan_out_a), .dec(dec_b),
        .ready(ready_b), .en(en_b), .cal(cal_b), .chop(chop_b), .pump_en(pump_en_b), .fine(fine_b),
        .preset(preset_b), .busy(busy_b), .scan_out(scan_out_b)
    );

    // bookkeeping

    string params_path;
    string case_name = "";
    int    cases_run = 0;
    int    bench_failures = 0;
    int    case_start_failures = 0;

    function automatic int failures();
        return bench_failures + board_a.failures + board_b.failures;
    endfunction

    task automatic fail(string text);
        bench_failures++;
        $display("FAIL %s: %s", case_name, text);
    endtask

    task automatic expect_that(bit holds, string text);
        if (!holds)
            fail(text);
    endtask

    // A wait that runs out is no failed check but a broken run, so the bench stops.
    task automatic timeout(string what);
        $display("timeout: %s: %s", case_name, what);
        $fatal(1, "timeout in case %s", case_name);
    endtask

    // Stimulus changes 1 ns after the rising edge, clear of both the model's edge and the sequencer's.
    task automatic tick(int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // observer of a, from its outputs: decisions at each falling edge under the controls they were made with
    int   pumped_cycles[$];
    int   pumped_resolved[$];
    int   preset_decisions = 0;
    int   unresolved_counted = 0;
    int   unresolved_pumped = 0;
    logic cal_seen_a = 1'b0;
    bit   fine_seen = 1'b0;
    logic last_fine = 1'b0;
    bit   fine_reversal = 1'b0;

    always @(negedge clk) begin
        if (cal_a && !cal_seen_a) begin
            pumped_cycles.push_back(0);
            pumped_resolved.push_back(0);
        end
        cal_seen_a = cal_a;
        if (preset_a)
            preset_decisions++;
        if (pump_en_a) begin
            pumped_cycles[pumped_cycles.size() - 1]++;
            if (ready_a)
                pumped_resolved[pumped_resolved.size() - 1]++;
            else
                unresolved_pumped++;
            if (ready_a && fine_a && pumped_resolved.size() == 1) begin
                if (fine_seen && dec_a != last_fine)
                    fine_reversal = 1'b1;
                fine_seen = 1'b1;
                last_fine = dec_a;
            end
        end
        if (board_a.now.counted && !ready_a)
            unresolved_counted++;
    end

    function automatic void clear_observer();
        pumped_cycles.delete();
        pumped_resolved.delete();
        preset_decisions   = 0;
        unresolved_counted = 0;
        unresolved_pumped  = 0;
        cal_seen_a         = cal_a;
        fine_seen          = 1'b0;
        fine_reversal      = 1'b0;
    endfunction

    // the range flag from a's decisions: no reversal among the fine ones of the first calibration,
    // or a later period at FIRST_CAL
    function automatic logic observed_flag();
        logic flag;
        flag = !fine_reversal;
        for (int period = 1; period < pumped_resolved.size(); period++)
            if (pumped_resolved[period] >= FIRST_CAL)
                flag = 1'b1;
        return flag;
    endfunction

    // cases

    task automatic begin_case(string name, int seed);
        case_name           = name;
        board_a.case_name   = name;
        board_b.case_name   = name;
        case_start_failures = failures();
        restart(seed);
    endtask

    // reset, the file's model parameters, fixed noise and no input, within a case
    task automatic restart(int seed);
        start_a = 1'b0;
        start_b = 1'b0;
        scan_en = 1'b0;
        block_a = 1'b0;
        vin_a   = 0.0;
        vin_b   = 0.0;
        reset(3);
        model_a.load(params_path);
        model_b.load(params_path);
        model_a.seed(seed);
        model_b.seed(seed + 1000);
        clear_observer();
    endtask

    task automatic end_case();
        $display("case %s: %0d failed checks", case_name, failures() - case_start_failures);
        cases_run++;
    endtask

    // rst_n falls and rises between edges, so the reset acts through its own edge
    task automatic reset(int cycles);
        #2 rst_n = 1'b0;
        tick(cycles);
        #2 rst_n = 1'b1;
        tick();
    endtask

    task automatic start_conversion(bit on_a, bit on_b);
        start_a = on_a;
        start_b = on_b;
        tick();
        start_a = 1'b0;
        start_b = 1'b0;
        expect_that(!on_a || busy_a === 1'b1, "a: busy did not rise after start");
        expect_that(!on_b || busy_b === 1'b1, "b: busy did not rise after start");
    endtask

    task automatic finish_a();
        for (int waited = 0; waited < CONVERSION_LIMIT && busy_a !== 1'b0; waited++)
            tick();
        if (busy_a !== 1'b0)
            timeout("a still busy");
    endtask

    task automatic finish_both();
        for (int waited = 0; waited < CONVERSION_LIMIT && (busy_a !== 1'b0 || busy_b !== 1'b0); waited++)
            tick();
        if (busy_a !== 1'b0 || busy_b !== 1'b0)
            timeout("a or b still busy");
    endtask

    // the first falling edge with scan_en high loads, each later one shifts
    task automatic scan(int bits, bit from_b, output logic [2*RESULT_BITS-1:0] word);
        word    = '0;
        scan_en = 1'b1;
        for (int index = 0; index < bits; index++) begin
            tick();
            word[index] = from_b ? scan_out_b : scan_out_a;
        end
        scan_en = 1'b0;
    endtask

    // one word of a, checked against a's scoreboard
    task automatic read_a(string what, output logic [RESULT_BITS-1:0] word);
        logic [2*RESULT_BITS-1:0] bits;
        scan(RESULT_BITS, 1'b0, bits);
        word = bits[RESULT_BITS-1:0];
        expect_that(word === board_a.loaded, $sformatf("a: %s scanned done %b flag %b count %0d, scoreboard done %b flag %b count %0d",
                                                      what, word[18], word[17], word[16:0], board_a.loaded[18],
                                                      board_a.loaded[17], board_a.loaded[16:0]));
    endtask

    task automatic expect_done(logic [RESULT_BITS-1:0] word);
        expect_that(word[18] === 1'b1, "a: done is not set after the conversion");
    endtask

    // waits on a's outputs, each bounded
    task automatic wait_cal(logic level);
        int waited;
        for (waited = 0; waited < CONVERSION_LIMIT && cal_a !== level; waited++)
            tick();
        if (cal_a !== level)
            timeout($sformatf("cal never went to %b", level));
    endtask

    task automatic wait_chop(logic level);
        int waited;
        for (waited = 0; waited < SHORT_WAIT && chop_a !== level; waited++)
            tick();
        if (chop_a !== level)
            timeout($sformatf("chop never went to %b", level));
    endtask

    // one conversion of a, checked against the scoreboard
    task automatic convert_a(string what, output logic [RESULT_BITS-1:0] word);
        start_conversion(1'b1, 1'b0);
        finish_a();
        read_a(what, word);
        expect_done(word);
    endtask

    task automatic input_case(string name, int seed, real input_uv);
        logic [RESULT_BITS-1:0] word;
        begin_case(name, seed);
        vin_a = input_uv;
        convert_a("result", word);
        expect_that(word[17] === observed_flag(), $sformatf("a: range flag %b against %b from the decisions", word[17], observed_flag()));
        if (input_uv > 0.0)
            expect_that(word[16:0] > COUNTED / 2, $sformatf("a: %0d ones of %0d at %.0f uV", word[16:0], COUNTED, input_uv));
        if (input_uv < 0.0)
            expect_that(word[16:0] < COUNTED / 2, $sformatf("a: %0d ones of %0d at %.0f uV", word[16:0], COUNTED, input_uv));
        $display("note %s: %0d ones of %0d, flag %b, %s", name, word[16:0], COUNTED, word[17], board_a.lengths());
        end_case();
    endtask

    task automatic offset_beyond_range();
        logic [RESULT_BITS-1:0] word;
        begin_case("offset_beyond_range", 21);
        model_a.offset_uv = 30000.0;
        convert_a("result", word);
        expect_that(word[17] === 1'b1, "a: range flag clear with 30 mV of offset");
        expect_that(pumped_resolved.size() == PERIODS, $sformatf("a: %0d calibration periods, expected %0d",
                                                                 pumped_resolved.size(), PERIODS));
        foreach (pumped_resolved[index])
            expect_that(pumped_resolved[index] == FIRST_CAL, $sformatf("a: calibration period %0d took %0d resolved pumped decisions, expected %0d",
                                                                      index, pumped_resolved[index], FIRST_CAL));
        end_case();
    endtask

    // The storage stays where the conversion left it through the idle, and the next start presets it.
    task automatic long_idle();
        logic [RESULT_BITS-1:0] word;
        real vcal_p, vcal_n;
        begin_case("long_idle", 31);
        model_a.offset_uv = 6000.0;
        convert_a("first result", word);
        vcal_p = model_a.vcal_p;
        vcal_n = model_a.vcal_n;
        expect_that(vcal_p - vcal_n > 0.05 || vcal_n - vcal_p > 0.05, "a: storage ended within 50 mV of balance, so the idle shows nothing");
        tick(20000);
        expect_that(model_a.vcal_p == vcal_p && model_a.vcal_n == vcal_n, "a: storage moved during the idle");
        expect_that(en_a === 1'b0 && busy_a === 1'b0, "a: en or busy high after the idle");
        clear_observer();
        start_conversion(1'b1, 1'b0);
        for (int waited = 0; waited < SHORT_WAIT && preset_a === 1'b1; waited++)
            tick();
        expect_that(preset_decisions == PRESET_CYCLES, $sformatf("a: %0d preset decisions after the idle, expected %0d",
                                                                 preset_decisions, PRESET_CYCLES));
        expect_that(model_a.vcal_p == model_a.vmid_v && model_a.vcal_n == model_a.vmid_v,
                    $sformatf("a: storage at %.4f V and %.4f V after the preset, not at vmid", model_a.vcal_p, model_a.vcal_n));
        finish_a();
        read_a("second result", word);
        expect_done(word);
        end_case();
    endtask

    // Scans during a conversion read the word cleared by its start and leave the conversion alone.
    task automatic scan_during_conversion();
        logic [RESULT_BITS-1:0] word;
        begin_case("scan_during_conversion", 41);
        vin_a = 200.0;
        start_conversion(1'b1, 1'b0);
        tick(PRESET_CYCLES / 2);
        read_a("scan in the preset", word);
        expect_that(word === '0, "a: scan in the preset did not read zeros");
        tick(FIRST_CAL / 2);
        read_a("scan in the first calibration", word);
        expect_that(word === '0, "a: scan in the first calibration did not read zeros");
        wait_chop(1'b1);
        read_a("scan in the measurement", word);
        expect_that(word === '0, "a: scan in the measurement did not read zeros");
        wait_cal(1'b1);
        read_a("scan in a later calibration", word);
        expect_that(word === '0, "a: scan in a later calibration did not read zeros");
        finish_a();
        read_a("result", word);
        expect_done(word);
        expect_that(word[16:0] > COUNTED / 2, "a: count below half at +200 uV");
        end_case();
    endtask

    task automatic second_scan();
        logic [RESULT_BITS-1:0] first, second;
        begin_case("second_scan", 51);
        vin_a = -200.0;
        convert_a("first scan", first);
        tick(7);
        read_a("second scan", second);
        expect_that(second === first, "a: the second scan read another word");
        start_conversion(1'b1, 1'b0);
        tick(5);
        read_a("scan after a new start", second);
        expect_that(second === '0, "a: a scan after a new start did not read zeros");
        finish_a();
        end_case();
    endtask

    // Both instances convert and one scan of 38 bits reads b's word, then a's. A scan that loads on the
    // edge before a's end or on its end must read a's old word whole, one that loads after it the new one.
    task automatic chain_scan();
        logic [2*RESULT_BITS-1:0] bits;
        logic [RESULT_BITS-1:0]   final_a, final_b;
        int                       end_tick;
        int                       offsets[3] = '{-2, -1, 0};

        begin_case("chain_scan", 61);
        vin_a = 200.0;
        vin_b = -200.0;
        start_conversion(1'b1, 1'b1);
        for (end_tick = 1; end_tick < CONVERSION_LIMIT && busy_a !== 1'b0; end_tick++)
            tick();
        if (busy_a !== 1'b0)
            timeout("a still busy");
        finish_both();
        scan(2 * RESULT_BITS, 1'b1, bits);
        final_a = bits[2*RESULT_BITS-1:RESULT_BITS];
        final_b = bits[RESULT_BITS-1:0];
        expect_that(final_a === board_a.loaded && final_b === board_b.loaded,
                    $sformatf("chain read a %h and b %h, scoreboards %h and %h", final_a, final_b, board_a.loaded, board_b.loaded));
        expect_that(final_a[18] === 1'b1 && final_b[18] === 1'b1, "chain: done not set in both words");
        expect_that(final_a[16:0] > COUNTED / 2 && final_b[16:0] < COUNTED / 2, "chain: a count on the wrong side of half");

        foreach (offsets[index]) begin
            // the same seeds give the same decisions, so a ends on the same edge
            restart(61);
            vin_a = 200.0;
            vin_b = -200.0;
            start_conversion(1'b1, 1'b1);
            tick(end_tick + offsets[index] - 1);
            expect_that(busy_a === (offsets[index] < 0), "chain: a did not end on the edge of the first run");
            scan(2 * RESULT_BITS, 1'b1, bits);
            expect_that(bits[RESULT_BITS-1:0] === board_b.loaded, $sformatf("chain: b read %h, scoreboard %h",
                                                                           bits[RESULT_BITS-1:0], board_b.loaded));
            expect_that(bits[2*RESULT_BITS-1:RESULT_BITS] === board_a.loaded, $sformatf("chain: a read %h, scoreboard %h",
                                                                                      bits[2*RESULT_BITS-1:RESULT_BITS], board_a.loaded));
            expect_that(bits[2*RESULT_BITS-1:RESULT_BITS] === (offsets[index] < 0 ? '0 : final_a),
                        $sformatf("chain: a scan loaded at edge %0d from a's end read %h, neither the old word 0 nor the new %h",
                                  offsets[index] + 1, bits[2*RESULT_BITS-1:RESULT_BITS], final_a));
            finish_both();
        end
        end_case();
    endtask

    // One-cycle starts while busy, and a long one, change nothing. They stop when the reference ends,
    // so a sequencer that restarts shows as failed checks rather than a conversion without end.
    task automatic start_while_busy();
        logic [RESULT_BITS-1:0] word;
        int                     waited;
        begin_case("start_while_busy", 71);
        vin_a = 200.0;
        start_conversion(1'b1, 1'b0);
        for (waited = 1; waited < CONVERSION_LIMIT && busy_a === 1'b1; waited++) begin
            start_a = board_a.converting && ((waited % 23 == 0) || (waited >= 200 && waited < 350));
            tick();
            start_a = 1'b0;
        end
        if (busy_a !== 1'b0)
            timeout("a still busy");
        expect_that(preset_decisions == PRESET_CYCLES, $sformatf("a: %0d preset decisions, expected %0d",
                                                                 preset_decisions, PRESET_CYCLES));
        tick(20);
        expect_that(busy_a === 1'b0, "a: busy again without a start");
        read_a("result", word);
        expect_done(word);
        end_case();
    endtask

    task automatic expect_low(string name, logic value, string when);
        expect_that(value === 1'b0, $sformatf("%s is %b %s", name, value, when));
    endtask

    // every output of both instances, each alone
    task automatic expect_reset_outputs(string when);
        expect_low("a: en", en_a, when);
        expect_low("a: cal", cal_a, when);
        expect_low("a: chop", chop_a, when);
        expect_low("a: pump_en", pump_en_a, when);
        expect_low("a: fine", fine_a, when);
        expect_low("a: preset", preset_a, when);
        expect_low("a: busy", busy_a, when);
        expect_low("a: scan_out", scan_out_a, when);
        expect_low("b: en", en_b, when);
        expect_low("b: cal", cal_b, when);
        expect_low("b: chop", chop_b, when);
        expect_low("b: pump_en", pump_en_b, when);
        expect_low("b: fine", fine_b, when);
        expect_low("b: preset", preset_b, when);
        expect_low("b: busy", busy_b, when);
        expect_low("b: scan_out", scan_out_b, when);
    endtask

    task automatic reset_midway(string when);
        #2 rst_n = 1'b0;
        #1 expect_reset_outputs({"in a reset ", when});
        tick(3);
        expect_reset_outputs({"in a reset ", when});
        #2 rst_n = 1'b1;
        scan_en = 1'b0;
        tick();
    endtask

    task automatic reset_mid_conversion();
        logic [RESULT_BITS-1:0] word;
        begin_case("reset_mid_conversion", 81);
        vin_a = 200.0;

        start_conversion(1'b1, 1'b1);
        tick(PRESET_CYCLES + FIRST_CAL / 2);
        reset_midway("in the first calibration");
        read_a("scan after the reset", word);
        expect_that(word === '0, "a: scan after a reset did not read zeros");
        convert_a("result after the first reset", word);

        start_conversion(1'b1, 1'b0);
        wait_cal(1'b0);
        wait_chop(1'b1);
        tick(BLANK + QUARTER);
        reset_midway("in phase B");
        convert_a("result after the second reset", word);

        // a reset in the middle of a scan of the finished result
        scan_en = 1'b1;
        tick(7);
        reset_midway("in a scan");
        read_a("scan after the third reset", word);
        expect_that(word === '0, "a: scan after a reset in a scan did not read zeros");
        convert_a("result after the third reset", word);
        end_case();
    endtask

    // The analog top powered down behind the sequencer's back resolves nothing, so nothing is counted or
    // pumped until it wakes. en changes just after a falling edge, so that no decision is made powered up
    // and then left unpumped by the power-down.
    task automatic hold_analog_en(string when);
        real vcal_p, vcal_n;
        @(negedge clk);
        #1;
        vcal_p  = model_a.vcal_p;
        vcal_n  = model_a.vcal_n;
        block_a = 1'b1;
        for (int index = 0; index < 30; index++) begin
            tick();
            expect_that(ready_a === 1'b0, $sformatf("a: ready high with en held low %s", when));
        end
        @(negedge clk);
        #1;
        expect_that(model_a.vcal_p == vcal_p && model_a.vcal_n == vcal_n, $sformatf("a: storage moved with en held low %s", when));
        block_a = 1'b0;
        tick();
    endtask

    task automatic analog_en_low();
        logic [RESULT_BITS-1:0] word;
        begin_case("analog_en_low", 91);
        vin_a = 200.0;
        start_conversion(1'b1, 1'b0);
        tick(PRESET_CYCLES + (FIRST_CAL - FINE_LAST) / 2);
        hold_analog_en("in the coarse calibration");
        wait_cal(1'b0);
        wait_chop(1'b1);
        tick(BLANK + 2);
        hold_analog_en("in phase B");
        wait_cal(1'b1);
        tick(BLANK + 2);
        hold_analog_en("in a later calibration");
        finish_a();
        read_a("result", word);
        expect_done(word);
        expect_that(pumped_resolved.size() > 0 && pumped_resolved[0] == FIRST_CAL,
                    $sformatf("a: the first calibration took %0d resolved pumped decisions, expected %0d",
                              pumped_resolved.size() > 0 ? pumped_resolved[0] : 0, FIRST_CAL));
        expect_that(word[16:0] > COUNTED / 2, "a: count below half at +200 uV");
        end_case();
    endtask

    // unresolved decisions from the model's band about the trip point
    task automatic unresolved_band();
        logic [RESULT_BITS-1:0] word;
        begin_case("unresolved_band", 101);
        vin_a = 200.0;
        model_a.unresolved_uv = 100.0;
        convert_a("result", word);
        expect_that(unresolved_counted > 0 && unresolved_pumped > 0,
                    $sformatf("a: %0d unresolved counted and %0d unresolved pumped decisions, so the case tests nothing",
                              unresolved_counted, unresolved_pumped));
        expect_that(pumped_resolved.size() > 0 && pumped_resolved[0] == FIRST_CAL,
                    $sformatf("a: the first calibration took %0d resolved pumped decisions, expected %0d",
                              pumped_resolved.size() > 0 ? pumped_resolved[0] : 0, FIRST_CAL));
        end_case();
    endtask

    // Unresolved decisions forced where the sequencer has set a guard or a switch on them: the
    // decision that would complete each phase, the coarse part, the first calibration, and
    // CAL_CYCLES in a later period. Each is forced once and must be replaced.
    bit forcing = 1'b0;
    int forced_counted = 0;
    int forced_pumped = 0;
    int forced_segment = -1;
    int forced_coarse_segment = -1;

    always @(posedge clk) begin
        bit pick;
        #1;
        pick = 1'b0;
        if (forcing && board_a.now.counted && board_a.phase_seen == board_a.phase_target - 1
            && forced_segment != board_a.segment) begin
            pick           = 1'b1;
            forced_segment = board_a.segment;
            forced_counted++;
        end
        if (forcing && board_a.now.pump) begin
            if (board_a.period_lengths.size() == 0 && board_a.period_seen == FIRST_CAL - FINE_LAST - 1
                && forced_coarse_segment != board_a.segment) begin
                pick                  = 1'b1;
                forced_coarse_segment = board_a.segment;
                forced_pumped++;
            end else if (board_a.period_seen == (board_a.period_lengths.size() == 0 ? FIRST_CAL : CAL_CYCLES) - 1
                         && forced_segment != board_a.segment) begin
                pick           = 1'b1;
                forced_segment = board_a.segment;
                forced_pumped++;
            end
        end
        if (pick) begin
            force model_a.ready = 1'b0;
            @(negedge clk);
            #1 release model_a.ready;
        end
    end

    task automatic unresolved_forced();
        logic [RESULT_BITS-1:0] word;
        begin_case("unresolved_forced", 111);
        vin_a                 = -200.0;
        forced_counted        = 0;
        forced_pumped         = 0;
        forced_segment        = -1;
        forced_coarse_segment = -1;
        forcing               = 1'b1;
        convert_a("result", word);
        forcing = 1'b0;
        expect_that(forced_counted == 3 * PERIODS, $sformatf("a: %0d counted decisions forced unresolved, expected %0d",
                                                             forced_counted, 3 * PERIODS));
        expect_that(forced_pumped == PERIODS + 1, $sformatf("a: %0d pumped decisions forced unresolved, expected %0d",
                                                            forced_pumped, PERIODS + 1));
        expect_that(pumped_resolved.size() > 0 && pumped_resolved[0] == FIRST_CAL,
                    $sformatf("a: the first calibration took %0d resolved pumped decisions, expected %0d",
                              pumped_resolved.size() > 0 ? pumped_resolved[0] : 0, FIRST_CAL));
        expect_that(word[16:0] < COUNTED / 2, "a: count above half at -200 uV");
        end_case();
    endtask

    // After the first calibration the offset jumps by 5 mV, so every later period goes one way but
    // for one decision forced the other way, the flip-th resolved pumped decision of that period
    // (0 for none). Each period's pumped decisions, the one in flight at its end included, are
    // given by hand from the rules.
    int flips[$];
    int flips_done = 0;

    always @(posedge clk) begin
        int period;
        #1;
        period = pumped_resolved.size() - 1;
        if (flips.size() > 0 && pump_en_a && cal_a && period >= 1 && period <= flips.size()
            && flips[period - 1] == pumped_resolved[period] + 1 && ready_a) begin
            if (dec_a)
                force model_a.dec = 1'b0;
            else
                force model_a.dec = 1'b1;
            flips_done++;
            @(negedge clk);
            #1 release model_a.dec;
        end
    end

    int flip_plan[7];
    int expected_cycles[7];

    task automatic flipped_conversion(int seed, bit later_flag);
        logic [RESULT_BITS-1:0] word;
        int                     wanted;
        restart(seed);
        flips.delete();
        foreach (flip_plan[index])
            flips.push_back(flip_plan[index]);
        flips_done = 0;
        start_conversion(1'b1, 1'b0);
        wait_cal(1'b0);
        model_a.offset_uv = model_a.offset_uv + 5000.0;
        finish_a();
        flips.delete();
        read_a("result", word);
        expect_done(word);
        expect_that(word[17] === (later_flag || !fine_reversal), $sformatf("a: range flag %b, expected %b", word[17],
                                                                          later_flag || !fine_reversal));
        wanted = 0;
        foreach (flip_plan[index])
            wanted += (flip_plan[index] > 0);
        expect_that(flips_done == wanted, $sformatf("a: %0d decisions flipped, expected %0d", flips_done, wanted));
        expect_that(pumped_cycles.size() == 8, $sformatf("a: %0d calibration periods, expected 8", pumped_cycles.size()));
        for (int period = 1; period < pumped_cycles.size() && period <= 7; period++) begin
            expect_that(pumped_cycles[period] == expected_cycles[period - 1]
                        && pumped_resolved[period] == expected_cycles[period - 1],
                        $sformatf("a: period %0d with a flip at %0d pumped %0d decisions (%0d resolved), expected %0d",
                                  period, flip_plan[period - 1], pumped_cycles[period], pumped_resolved[period],
                                  expected_cycles[period - 1]));
        end
    endtask

    task automatic single_flip();
        begin_case("single_flip", 121);
        if (FIRST_CAL != 64 || CAL_CYCLES != 8 || COUNTED != 8 * MEAS_COUNTED) begin
            fail("the hand figures of this case are for FIRST_CAL 64, CAL_CYCLES 8 and 8 measurement periods");
        end else begin
            // each period ends at a reversal at or after CAL_CYCLES, with the decision in flight pumped too
            flip_plan       = '{7, 8, 11, 62, 9, 8, 8};
            expected_cycles = '{9, 9, 12, 63, 10, 9, 9};
            flipped_conversion(121, 1'b0);
            // flips too early, at a period's first decision or at FIRST_CAL end nothing, and the flag is set
            flip_plan       = '{3, 1, 0, 2, 6, 64, 7};
            expected_cycles = '{64, 64, 64, 64, 64, 64, 9};
            flipped_conversion(122, 1'b1);
        end
        end_case();
    endtask

    initial begin
        string only;
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "logic_tb: +model_params=FILE is needed");
        $display("parameters: PRESET_CYCLES %0d FIRST_CAL %0d FINE_LAST %0d CAL_CYCLES %0d MEAS_COUNTED %0d BLANK %0d COUNTED %0d",
                 PRESET_CYCLES, FIRST_CAL, FINE_LAST, CAL_CYCLES, MEAS_COUNTED, BLANK, COUNTED);
        if (!$value$plusargs("only=%s", only))
            only = "";

        if (only == "" || only == "zero_input")
            input_case("zero_input", 1, 0.0);
        if (only == "" || only == "plus_200uv")
            input_case("plus_200uv", 2, 200.0);
        if (only == "" || only == "minus_200uv")
            input_case("minus_200uv", 3, -200.0);
        if (only == "" || only == "offset_beyond_range")
            offset_beyond_range();
        if (only == "" || only == "long_idle")
            long_idle();
        if (only == "" || only == "scan_during_conversion")
            scan_during_conversion();
        if (only == "" || only == "second_scan")
            second_scan();
        if (only == "" || only == "chain_scan")
            chain_scan();
        if (only == "" || only == "start_while_busy")
            start_while_busy();
        if (only == "" || only == "reset_mid_conversion")
            reset_mid_conversion();
        if (only == "" || only == "analog_en_low")
            analog_en_low();
        if (only == "" || only == "unresolved_band")
            unresolved_band();
        if (only == "" || only == "unresolved_forced")
            unresolved_forced();
        if (only == "" || only == "single_flip")
            single_flip();
        // at the sequencer's own parameters, only on request
        if (only == "defaults")
            input_case("defaults", 7, 200.0);

        $display("cases run: %0d", cases_run);
        $display("failures = %0d", failures());
        $finish;
    end

endmodule
