// Long records of the model around the sequencer, for the datasheet's curves

// Every pair costs about the same simulation time a cycle whether it is busy or not, and the timing
// scheduler adds a fixed cost to every cycle, so wide pools finish a record in fewer cycles.
module records_bench #(
    parameter int FULL_POOL = 16,
    parameter int CAL_POOL  = 4
);

    localparam int RESULT_BITS = 19;
    localparam int COUNT_BITS  = 17;

    // The sequencer's count has 17 bits, so COUNTED stops at 2^16. A longer record adds up
    // conversions of 2^16.
    localparam int FULL_SHIFT  = 16;
    localparam int FIRST_SHIFT = 10;
    localparam int LAST_SHIFT  = 20;
    localparam int CAL_SHIFT   = 7;

    // workers by log2 of their COUNTED: one for each of 2^10 to 2^15, a pool at 2^16, and a pool
    // at 2^7 whose conversions end after their first measurement period
    localparam int WORKERS = (FULL_SHIFT - FIRST_SHIFT) + FULL_POOL + CAL_POOL;

    function automatic int worker_shift(int index);
        if (index < FULL_SHIFT - FIRST_SHIFT)
            return FIRST_SHIFT + index;
        if (index < FULL_SHIFT - FIRST_SHIFT + FULL_POOL)
            return FULL_SHIFT;
        return CAL_SHIFT;
    endfunction

    logic clk;
    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    // jobs, one conversion each, grouped by the COUNTED that runs them
    string  job_kind[$];
    int     job_shift[$];
    longint job_record[$];
    int     job_sample[$];
    int     job_part[$];
    real    job_vin_uv[$];
    real    job_offset_uv[$];
    longint job_seed[$];

    int     first_job[FULL_SHIFT + 1];
    int     end_job[FULL_SHIFT + 1];
    int     next_job[FULL_SHIFT + 1];
    int     jobs_done = 0;
    bit     go = 1'b0;

    // results
    longint result_count[$];
    longint result_a[$];
    longint result_b[$];
    longint result_counted_a[$];
    longint result_counted_b[$];
    int     result_range[$];
    int     result_done[$];
    real    result_residual_uv[$];

    function automatic void add_job(string kind, int shift, longint record, int sample, int part, real vin_uv,
                                    real offset_uv, longint seed_value);
        job_kind.push_back(kind);
        job_shift.push_back(shift);
        job_record.push_back(record);
        job_sample.push_back(sample);
        job_part.push_back(part);
        job_vin_uv.push_back(vin_uv);
        job_offset_uv.push_back(offset_uv);
        job_seed.push_back(seed_value);
        result_count.push_back(-1);
        result_a.push_back(-1);
        result_b.push_back(-1);
        result_counted_a.push_back(-1);
        result_counted_b.push_back(-1);
        result_range.push_back(-1);
        result_done.push_back(-1);
        result_residual_uv.push_back(0.0);
    endfunction

    // a sample of 2^shift counted decisions, in conversions of at most 2^16
    function automatic void add_sample(string kind, int shift, int sample, real vin_uv, longint seed_base);
        int conversion_shift;
        int parts;
        conversion_shift = (shift > FULL_SHIFT) ? FULL_SHIFT : shift;
        parts = 1 << (shift - conversion_shift);
        for (int part = 0; part < parts; part++)
            add_job(kind, conversion_shift, 64'd1 << shift, sample, part, vin_uv, 0.0, seed_base + longint'(part));
    endfunction

    // each worker runs the jobs of its own COUNTED until none is left
    for (genvar g = 0; g < WORKERS; g++) begin : worker
        localparam int SHIFT   = worker_shift(g);
        localparam int COUNTED = 1 << SHIFT;
        localparam longint HALF = 64'd1 << (SHIFT - 1);

        model_pair #(.COUNTED(COUNTED)) pair (.clk);

        // Ones of each chop phase, from the decisions that the sequencer captures: the falling
        // edge sees dec and ready of the decision just made and the counting and chop it was made under.
        longint ones_a, ones_b, counted_a, counted_b;
        always @(negedge clk) begin
            if (pair.sequencer.counting && pair.ready) begin
                if (pair.chop) begin
                    counted_b++;
                    ones_b += longint'(!pair.dec);
                end else begin
                    counted_a++;
                    ones_a += longint'(pair.dec);
                end
            end
        end

        initial begin
            int  job;
            real residual_uv;
            logic [RESULT_BITS-1:0] word;

            wait (go);
            for (int turn = 0; turn < end_job[SHIFT] - first_job[SHIFT]; turn++) begin
                if (next_job[SHIFT] >= end_job[SHIFT])
                    break;
                job = next_job[SHIFT];
                next_job[SHIFT]++;

                ones_a = 0;
                ones_b = 0;
                counted_a = 0;
                counted_b = 0;
                residual_uv = 0.0;
                if (job_kind[job] == "residual") begin
                    pair.model.offset_uv = job_offset_uv[job];
                    pair.begin_conversion(0.0, job_seed[job]);
                    pair.first_residual(residual_uv);
                end else begin
                    pair.begin_conversion(job_vin_uv[job], job_seed[job]);
                end
                pair.finish_conversion(word);

                if (!word[COUNT_BITS + 1])
                    $fatal(1, "records_bench: job %0d ended without its done bit", job);
                if (ones_a + ones_b != longint'(word[COUNT_BITS-1:0]))
                    $fatal(1, "records_bench: job %0d counted %0d + %0d ones by phase, scanned %0d", job, ones_a,
                           ones_b, word[COUNT_BITS-1:0]);
                if (counted_a != HALF || counted_b != HALF)
                    $fatal(1, "records_bench: job %0d counted %0d A and %0d B decisions of %0d", job, counted_a,
                           counted_b, COUNTED);
                result_count[job]       = longint'(word[COUNT_BITS-1:0]);
                result_a[job]           = ones_a;
                result_b[job]           = ones_b;
                result_counted_a[job]   = counted_a;
                result_counted_b[job]   = counted_b;
                result_range[job]       = int'(word[COUNT_BITS]);
                result_done[job]        = int'(word[COUNT_BITS + 1]);
                result_residual_uv[job] = residual_uv;
                jobs_done++;
            end
        end
    end

    string  record;
    string  params;
    string  csv_path;
    int     csv;
    int     points;
    real    span_uv;
    real    slope_uv;
    longint slope_decisions;
    int     zero_samples;
    int     last_shift;
    int     slope_samples;
    int     seeds;
    int     job;
    real    offsets_mv[3];
    longint cycle_limit;

    initial begin
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "records_bench: +record=transfer, resolution or residual is required");
        if (!$value$plusargs("model_params=%s", params))
            $fatal(1, "records_bench: +model_params is required");
        if (!$value$plusargs("csv=%s", csv_path))
            $fatal(1, "records_bench: +csv is required");

        // jobs in order of their COUNTED, so each worker's share is one range
        if (record == "transfer") begin
            if (!$value$plusargs("points=%d", points))
                points = 41;
            if (!$value$plusargs("span_uv=%f", span_uv))
                span_uv = 1000.0;
            if (points < 2)
                $fatal(1, "records_bench: +points must be at least 2");
            for (int i = 0; i < points; i++)
                add_sample("transfer", FULL_SHIFT, i, -span_uv + 2.0 * span_uv * i / (points - 1), 1 + longint'(i));
        end else if (record == "resolution") begin
            if (!$value$plusargs("zero_samples=%d", zero_samples))
                zero_samples = 32;
            if (!$value$plusargs("slope_uv=%f", slope_uv))
                slope_uv = 20.0;
            // Short samples get more slope conversions, so the slope is known equally well at every N.
            if (!$value$plusargs("slope_decisions=%d", slope_decisions))
                slope_decisions = 64'd1 << 18;
            if (!$value$plusargs("last_shift=%d", last_shift))
                last_shift = LAST_SHIFT;
            if (last_shift < FIRST_SHIFT || last_shift > LAST_SHIFT)
                $fatal(1, "records_bench: +last_shift must lie between %0d and %0d", FIRST_SHIFT, LAST_SHIFT);
            for (int shift = FIRST_SHIFT; shift <= last_shift; shift++) begin
                slope_samples = int'(slope_decisions >> shift);
                if (slope_samples < 4)
                    slope_samples = 4;
                for (int i = 0; i < zero_samples; i++)
                    add_sample("zero", shift, i, 0.0, 100_000_000 * longint'(shift) + 1000 * i);
                for (int i = 0; i < slope_samples; i++) begin
                    add_sample("slope", shift, i, slope_uv, 100_000_000 * longint'(shift) + 10_000_000 + 1000 * i);
                    add_sample("slope", shift, i, -slope_uv, 100_000_000 * longint'(shift) + 20_000_000 + 1000 * i);
                end
            end
        end else if (record == "residual") begin
            if (!$value$plusargs("seeds=%d", seeds))
                seeds = 1000;
            offsets_mv = '{4.0, 12.0, 20.0};
            foreach (offsets_mv[k])
                for (int i = 1; i <= seeds; i++)
                    add_job("residual", CAL_SHIFT, 64'd1 << CAL_SHIFT, i, 0, 0.0, offsets_mv[k] * 1000.0,
                            10000 * longint'(k) + longint'(i));
        end else begin
            $fatal(1, "records_bench: unknown record %s", record);
        end

        // Every job runs inside 4 COUNTED + 2000 cycles even when no calibration period reverses, so
        // their sum bounds the run.
        for (int shift = 0; shift <= FULL_SHIFT; shift++) begin
            first_job[shift] = 0;
            end_job[shift] = 0;
        end
        cycle_limit = 10_000;
        for (int i = 0; i < job_shift.size(); i++) begin
            if (i > 0 && job_shift[i] < job_shift[i - 1])
                $fatal(1, "records_bench: jobs out of order");
            if (i == 0 || job_shift[i] != job_shift[i - 1])
                first_job[job_shift[i]] = i;
            end_job[job_shift[i]] = i + 1;
            cycle_limit += 4 * (64'd1 << job_shift[i]) + 2000;
        end
        for (int shift = 0; shift <= FULL_SHIFT; shift++)
            next_job[shift] = first_job[shift];

        // every model reads +model_params in its own initial block
        @(negedge clk);
        go = 1'b1;
        fork
            wait (jobs_done == job_shift.size());
            for (longint block = 0; block <= cycle_limit / 1024; block++)
                #10240;
        join_any
        if (jobs_done != job_shift.size())
            $fatal(1, "records_bench: %0d of %0d jobs done after %0d cycles", jobs_done, job_shift.size(), cycle_limit);

        csv = $fopen(csv_path, "w");
        if (csv == 0)
            $fatal(1, "records_bench: cannot write %s", csv_path);
        $fdisplay(csv, "# record=%s params=%s sigma_n_uv=%0.6g jobs=%0d", record, params,
                  worker[0].pair.model.sigma_n_uv, job_shift.size());
        if (record == "residual") begin
            $fdisplay(csv, "offset_uv,seed,residual_uv,range,done");
            for (int i = 0; i < job_shift.size(); i++)
                $fdisplay(csv, "%0.1f,%0d,%0.6f,%0d,%0d", job_offset_uv[i], job_seed[i], result_residual_uv[i],
                          result_range[i], result_done[i]);
        end else begin
            $fdisplay(csv, "kind,decisions,sample,part,vin_uv,seed,count,ones_a,ones_b,counted_a,counted_b,range,done");
            for (int i = 0; i < job_shift.size(); i++)
                $fdisplay(csv, "%s,%0d,%0d,%0d,%0.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", job_kind[i], job_record[i],
                          job_sample[i], job_part[i], job_vin_uv[i], job_seed[i], result_count[i], result_a[i],
                          result_b[i], result_counted_a[i], result_counted_b[i], result_range[i], result_done[i]);
        end
        $fclose(csv);
        $display("records_bench %s: %0d conversions in %0d clock cycles, %s", record, job_shift.size(), $time / 10,
                 csv_path);
        $finish;
    end

endmodule
