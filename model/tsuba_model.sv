// Real-number model of the tsuba-drop analog top. Each rising edge makes one decision on
//   v = vin*(1 - 2*chop) + offset + g(D) + drift*t + n,  D = vcal_p - vcal_n
//   g(D) = k_cal*D + k3_cal*D^3 + k5_cal*D^5 for |D| up to gain_span_v, and its tangent beyond
// with n Gaussian of sigma_n, and each falling edge after a pumped, resolved decision moves the two
// storage voltages by step tables interpolated at their present voltage. Parameters come from the
// model bench's file (load) and may be changed by the testbench between runs.

module tsuba_model #(
    parameter real CLOCK_NS = 10.0
) (
    input  logic clk,
    input  logic en,
    input  logic cal,
    input  logic chop,
    input  logic pump_en,
    input  logic fine,
    input  logic preset,
    input  real  vin_uv,
    output logic dec,
    output logic ready
);

    localparam int LEVELS = 5;

    // parameters, in the units of the bench's file
    real sigma_n_uv      = 0.0;
    real k_cal           = 0.0;
    real k3_cal          = 0.0;   // per V^2
    real k5_cal          = 0.0;   // per V^4
    real gain_span_v     = 0.0;
    real offset_uv       = 0.0;
    real drift_uv_per_us = 0.0;
    real unresolved_uv   = 0.0;
    real vmid_v          = 0.0;
    real level_v [LEVELS];
    real step_mv [4][LEVELS];   // by {fine, up}: coarse down, coarse up, fine down, fine up
    bit  loaded          = 1'b0;

    // state
    real         vcal_p = 0.0;
    real         vcal_n = 0.0;
    real         v_uv   = 0.0;
    longint      held_cycles = 0;
    logic        pump_captured = 1'b0;
    logic        fine_captured = 1'b0;
    logic [63:0] rng_state = 64'h9E37_79B9_7F4A_7C15;

    // xorshift64*, so Icarus and Verilator draw the same sequence from one seed
    function automatic logic [63:0] next_random();
        logic [63:0] x;
        x = rng_state;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        rng_state = x;
        return x * 64'h2545_F491_4F6C_DD1D;
    endfunction

    function automatic real uniform();
        // 53 bits in (0, 1)
        return (real'(next_random() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, one value per call
    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic void seed(longint unsigned value);
        rng_state = (value == 0) ? 64'h9E37_79B9_7F4A_7C15 : 64'(value) ^ 64'hD1B5_4A32_D192_ED03;
        void'(next_random());
    endfunction

    // Step at storage voltage v, linear between levels and along the end segments outside them. A step
    // never reverses, because past the reference the end segment would go below zero.
    function automatic real step_v(bit up, bit fine_step, real v);
        int  table_index;
        int  i;
        real size_mv;
        table_index = 2 * int'(fine_step) + int'(up);
        i = 0;
        while (i < LEVELS - 2 && v > level_v[i + 1])
            i++;
        size_mv = step_mv[table_index][i] + (step_mv[table_index][i + 1] - step_mv[table_index][i])
                * (v - level_v[i]) / (level_v[i + 1] - level_v[i]);
        if (size_mv < 0.0)
            size_mv = 0.0;
        return (up ? 1.0e-3 : -1.0e-3) * size_mv;
    endfunction

    function automatic real input_uv();
        return vin_uv * (chop ? -1.0 : 1.0);
    endfunction

    // The storage's share of the decision's input. No trip point was measured beyond gain_span_v,
    // where the polynomial would run away within the storage range, so g follows its tangent there.
    function automatic real calibration_uv();
        real difference;
        real clamped;
        real squared;
        difference = vcal_p - vcal_n;
        if (difference > gain_span_v)
            clamped = gain_span_v;
        else if (difference < -gain_span_v)
            clamped = -gain_span_v;
        else
            clamped = difference;
        squared = clamped * clamped;
        return 1.0e6 * (clamped * (k_cal + squared * (k3_cal + squared * k5_cal))
                        + (difference - clamped) * (k_cal + squared * (3.0 * k3_cal + 5.0 * squared * k5_cal)));
    endfunction

    // the decision's input before noise, for a testbench reading the residual offset
    function automatic real error_uv();
        return offset_uv + calibration_uv() + drift_uv_per_us * held_cycles * CLOCK_NS * 1.0e-3;
    endfunction

    task automatic load(string path);
        int        file;
        string     line;
        string     name;
        string     rest;
        real       values[LEVELS];
        int        table_index;
        int        slot;
        bit [13:0] given;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tsuba_model: cannot open %s", path);
        given = '0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            name = "";
            if ($sscanf(line, "%s", name) != 1 || name[0] == "#" || name == "corner")
                continue;
            // if chains rather than case, because Icarus compares strings in a case statement by width
            if (name == "coarse_down_mv")    table_index = 0;
            else if (name == "coarse_up_mv") table_index = 1;
            else if (name == "fine_down_mv") table_index = 2;
            else if (name == "fine_up_mv")   table_index = 3;
            else if (name == "level_v")      table_index = 4;
            else                             table_index = -1;
            // A word left after the numbers (6e-2x reads as 6e-2 and x) fails the line. Verilator's
            // $sscanf returns -1 rather than the count when the line ends before the last word.
            if (table_index >= 0) begin
                if ($sscanf(line, "%s %f %f %f %f %f", name, values[0], values[1], values[2], values[3],
                            values[4]) != LEVELS + 1
                    || $sscanf(line, "%s %f %f %f %f %f %s", name, values[0], values[1], values[2], values[3],
                               values[4], rest) == LEVELS + 2)
                    $fatal(1, "tsuba_model: %s needs %0d values in %s", name, LEVELS, path);
                for (int i = 0; i < LEVELS; i++)
                    if (table_index == 4)
                        level_v[i] = values[i];
                    else
                        step_mv[table_index][i] = values[i];
                slot = table_index;
            end else begin
                if ($sscanf(line, "%s %f", name, values[0]) != 2 || $sscanf(line, "%s %f %s", name, values[0], rest) == 3)
                    $fatal(1, "tsuba_model: %s needs a value in %s", name, path);
                if (name == "sigma_n_uv")           begin sigma_n_uv = values[0];      slot = 5;  end
                else if (name == "k_cal")           begin k_cal = values[0];           slot = 6;  end
                else if (name == "k3_cal")          begin k3_cal = values[0];          slot = 7;  end
                else if (name == "k5_cal")          begin k5_cal = values[0];          slot = 8;  end
                else if (name == "offset_uv")       begin offset_uv = values[0];       slot = 9;  end
                else if (name == "drift_uv_per_us") begin drift_uv_per_us = values[0]; slot = 10; end
                else if (name == "unresolved_uv")   begin unresolved_uv = values[0];   slot = 11; end
                else if (name == "vmid_v")          begin vmid_v = values[0];          slot = 12; end
                else if (name == "gain_span_v")     begin gain_span_v = values[0];     slot = 13; end
                else $fatal(1, "tsuba_model: unknown parameter %s in %s", name, path);
            end
            if (given[slot])
                $fatal(1, "tsuba_model: %s given twice in %s", name, path);
            given[slot] = 1'b1;
        end
        $fclose(file);
        if (given != '1)
            $fatal(1, "tsuba_model: %s gives %0d of the 14 parameters", path, $countones(given));
        for (int i = 0; i < LEVELS - 1; i++)
            if (!(level_v[i + 1] > level_v[i]))
                $fatal(1, "tsuba_model: level_v must rise in %s", path);
        if (!(gain_span_v > 0.0))
            $fatal(1, "tsuba_model: gain_span_v must be positive in %s", path);
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        longint unsigned seed_value;
        if ($value$plusargs("model_params=%s", path))
            load(path);
        if ($value$plusargs("model_seed=%d", seed_value))
            seed(seed_value);
        dec   = 1'b0;
        ready = 1'b0;
    end

    // decision at the rising edge
    // v_uv is blocking so that a testbench can read the last decision's input
    always @(posedge clk) begin
        pump_captured <= pump_en;
        fine_captured <= fine;
        if (!en) begin
            dec   <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (!loaded)
                $fatal(1, "tsuba_model: decision made before the parameters were loaded");
            v_uv = (cal ? 0.0 : input_uv()) + error_uv() + sigma_n_uv * gaussian();
            if (v_uv > unresolved_uv || v_uv < -unresolved_uv) begin
                dec   <= (v_uv > 0.0);
                ready <= 1'b1;
            end else begin
                ready <= 1'b0;
            end
        end
    end

    // Pump at the falling edge. A one lowers vcal_p and raises vcal_n, which lowers v.
    always @(negedge clk) begin
        if (preset) begin
            vcal_p      <= vmid_v;
            vcal_n      <= vmid_v;
            held_cycles <= 0;
        end else begin
            held_cycles <= held_cycles + 1;
            if (en && pump_captured && ready) begin
                vcal_p <= vcal_p + step_v(!dec, fine_captured, vcal_p);
                vcal_n <= vcal_n + step_v(dec, fine_captured, vcal_n);
            end
        end
    end

endmodule
