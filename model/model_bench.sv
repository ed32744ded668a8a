// Testbench of the real-number model: the sequencer around tsuba_model, run by model/bench.py

// One sequencer with its model, driven and read through the sequencer's ports
module model_pair #(
    parameter int COUNTED = 65536
) (
    input logic clk
);

    localparam int RESULT_BITS = 19;

    // the scan register loads at the first falling edge with scan_en high
    localparam int SCAN_LATENCY = 1;

    logic rst_n   = 1'b0;
    logic start   = 1'b0;
    logic scan_en = 1'b0;
    real  vin_uv  = 0.0;

    logic en, cal, chop, pump_en, fine, preset, busy, scan_out;
    logic dec, ready;

    sequencer #(
        .COUNTED(COUNTED)
    ) sequencer (
        .clk, .rst_n, .start, .dec, .ready, .scan_en,
        .scan_in(1'b0),
        .en, .cal, .chop, .pump_en, .fine, .preset, .busy, .scan_out
    );

    tsuba_model model (
        .clk, .en, .cal, .chop, .pump_en, .fine, .preset, .vin_uv, .dec, .ready
    );

    // reset, then start one conversion with its own noise seed
    task automatic begin_conversion(input real input_uv, input longint unsigned seed_value);
        @(posedge clk);
        rst_n = 1'b0;
        scan_en = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        vin_uv = input_uv;
        model.seed(seed_value);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        if (!busy)
            $fatal(1, "model_bench: the sequencer did not start");
    endtask

    // Offset left by the first calibration, without noise. The last pumped decision lands at the
    // falling edge where cal falls, so the residual is read two edges later.
    task automatic first_residual(output real residual_uv);
        wait (cal == 1'b1);
        wait (cal == 1'b0);
        repeat (2) @(negedge clk);
        @(posedge clk);
        residual_uv = model.error_uv();
    endtask

    task automatic read_scan(output logic [RESULT_BITS-1:0] word);
        @(posedge clk);
        scan_en = 1'b1;
        repeat (SCAN_LATENCY) @(negedge clk);
        for (int i = 0; i < RESULT_BITS; i++) begin
            if (i > 0)
                @(negedge clk);
            #1 word[i] = scan_out;
        end
        @(posedge clk);
        scan_en = 1'b0;
    endtask

    task automatic finish_conversion(output logic [RESULT_BITS-1:0] word);
        wait (busy == 1'b0);
        read_scan(word);
    endtask

endmodule


module model_bench;

    localparam int RESULT_BITS = 19;
    localparam int COUNT_BITS  = 17;

    logic clk;
    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    // full conversions, and a short one that ends after its first measurement period so that the
    // range flag of the first calibration comes out early
    model_pair #(.COUNTED(65536)) conversion (.clk);
    model_pair #(.COUNTED(128))   first_period (.clk);

    // pump steps, driven directly
    logic step_en      = 1'b0;
    logic step_pump_en = 1'b0;
    logic step_fine    = 1'b0;
    logic step_dec, step_ready;

    tsuba_model step_model (
        .clk, .en(step_en), .cal(1'b1), .chop(1'b0), .pump_en(step_pump_en), .fine(step_fine),
        .preset(1'b0), .vin_uv(0.0), .dec(step_dec), .ready(step_ready)
    );

    // one conversion, printed as a line for the bench script
    task automatic conversion_line(input string kind, input real input_uv, input longint unsigned seed_value);
        logic [RESULT_BITS-1:0] word;
        conversion.begin_conversion(input_uv, seed_value);
        conversion.finish_conversion(word);
        $display("conversion kind=%s vin_uv=%0.3f seed=%0d count=%0d range=%0d done=%0d", kind, input_uv,
                 seed_value, word[COUNT_BITS-1:0], word[COUNT_BITS], word[COUNT_BITS+1]);
    endtask

    // first calibration from a set offset: its residual and the range flag
    task automatic first_period_line(input string kind, input real offset_uv, input longint unsigned seed_value,
                                     output bit converged, input real limit_uv);
        logic [RESULT_BITS-1:0] word;
        real residual_uv;
        first_period.model.offset_uv = offset_uv;
        first_period.begin_conversion(0.0, seed_value);
        first_period.first_residual(residual_uv);
        first_period.finish_conversion(word);
        $display("calibration kind=%s offset_uv=%0.1f seed=%0d residual_uv=%0.4f range=%0d done=%0d", kind,
                 offset_uv, seed_value, residual_uv, word[COUNT_BITS], word[COUNT_BITS+1]);
        converged = !word[COUNT_BITS] && word[COUNT_BITS+1] && (residual_uv < limit_uv) && (residual_uv > -limit_uv);
    endtask

    // 32 pumped decisions, noise off, from the given storage voltages, and the storage's share of the
    // input before and after them
    task automatic step_line(input bit fine_step, input real start_p, input real start_n);
        int  ones;
        int  resolved;
        real start_uv;
        @(negedge clk);
        #1;
        step_model.sigma_n_uv  = 0.0;
        step_model.held_cycles = 0;
        step_model.vcal_p      = start_p;
        step_model.vcal_n      = start_n;
        start_uv = step_model.calibration_uv();
        step_en      = 1'b1;
        step_fine    = fine_step;
        step_pump_en = 1'b1;
        ones     = 0;
        resolved = 0;
        for (int i = 0; i < 32; i++) begin
            @(posedge clk);
            #1;
            ones     += int'(step_dec);
            resolved += int'(step_ready);
        end
        step_pump_en = 1'b0;

        // the last of the 32 pumps lands at this falling edge
        @(negedge clk);
        #1;
        step_en = 1'b0;
        $display("step fine=%0d start_p=%0.9f start_n=%0.9f end_p=%0.9f end_n=%0.9f cal_start_uv=%0.4f cal_end_uv=%0.4f ones=%0d resolved=%0d",
                 fine_step, start_p, start_n, step_model.vcal_p, step_model.vcal_n, start_uv,
                 step_model.calibration_uv(), ones, resolved);
    endtask

    real     value_p;
    real     value_n;
    real     limit_uv;
    real     offset_step_uv;
    longint  count;
    longint  seeds;
    bit      converged;
    bit      all_converged;
    real     offsets_mv[3];

    initial begin
        // every model instance reads +model_params in its own initial block
        @(negedge clk);

        if ($value$plusargs("coarse_p=%f", value_p) && $value$plusargs("coarse_n=%f", value_n))
            step_line(1'b0, value_p, value_n);
        if ($value$plusargs("fine_p=%f", value_p) && $value$plusargs("fine_n=%f", value_n))
            step_line(1'b1, value_p, value_n);

        // chopped conversions at zero input, and at +/-20 uV for the slope
        if ($test$plusargs("resolution")) begin
            if (!$value$plusargs("zero_conversions=%d", count))
                count = 32;
            for (longint i = 1; i <= count; i++)
                conversion_line("zero", 0.0, i);
            if (!$value$plusargs("slope_conversions=%d", count))
                count = 4;
            for (longint i = 1; i <= count; i++) begin
                conversion_line("slope", 20.0, 1000 + i);
                conversion_line("slope", -20.0, 2000 + i);
            end
        end

        // one conversion each at zero and +/-20 uV
        if ($test$plusargs("demo")) begin
            conversion_line("demo", 0.0, 1);
            conversion_line("demo", 20.0, 2);
            conversion_line("demo", -20.0, 3);
        end

        if (!$value$plusargs("converged_uv=%f", limit_uv))
            limit_uv = 250.0;

        // residual of the noisy first calibration at set offsets
        if ($test$plusargs("residual")) begin
            if (!$value$plusargs("residual_seeds=%d", seeds))
                seeds = 200;
            offsets_mv = '{4.0, 12.0, 20.0};
            foreach (offsets_mv[k])
                for (int sign = 1; sign >= -1; sign -= 2)
                    for (longint seed_value = 1; seed_value <= seeds; seed_value++)
                        first_period_line("residual", sign * offsets_mv[k] * 1000.0, 10000 * longint'(k) + seed_value,
                                          converged, limit_uv);
        end

        // Largest offset that still converges: each sign in 0.5 mV steps until a seed fails. The
        // sweep is bounded by its step count, and a sweep that never fails gives no figure.
        if ($test$plusargs("reach")) begin
            if (!$value$plusargs("reach_seeds=%d", seeds))
                seeds = 3;
            if (!$value$plusargs("reach_step_uv=%f", offset_step_uv))
                offset_step_uv = 500.0;
            for (int sign = 1; sign >= -1; sign -= 2) begin
                all_converged = 1'b1;
                for (int k = 1; k <= 200 && all_converged; k++)
                    for (longint seed_value = 1; seed_value <= seeds; seed_value++) begin
                        first_period_line("reach", sign * k * offset_step_uv, 20000 + seed_value, converged, limit_uv);
                        all_converged &= converged;
                    end
            end
        end

        $display("model_bench finished after %0d clock cycles", $time / 10);
        $finish;
    end

endmodule
