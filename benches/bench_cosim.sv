// d_cosim top of the whole-circuit benches: the sequencer wrapper and the scan tester in one model,
// because two libraries built by vlnggen in one ngspice process share symbol names.

module bench_cosim #(
    parameter int PRESET_CYCLES = 128,
    parameter int FIRST_CAL    = 256,
    parameter int FINE_LAST    = 64,
    parameter int COUNTED      = 64,
    parameter int MEAS_COUNTED = 128,
    parameter int RESET_CYCLES = 40,
    parameter int TIMEOUT      = 4000,
    parameter bit PERCENT      = 0,
    parameter bit PROGRESS     = 0
) (
    input  logic [2:0] digital_in,
    output logic [7:0] digital_out
);

    logic clk;
    logic dec;
    logic ready;
    logic rst_n;
    logic start;
    logic scan_en;
    logic negative;
    logic finished;
    logic [7:0] sequencer_out;

    assign clk   = digital_in[0];
    assign dec   = digital_in[1];
    assign ready = digital_in[2];

    tsuba_cosim #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .COUNTED(COUNTED),
        .MEAS_COUNTED(MEAS_COUNTED)
    ) sensor_logic (
        .digital_in ({1'b0, scan_en, ready, dec, start, rst_n, clk}),
        .digital_out(sequencer_out)
    );

    scan_tester #(
        .RESET_CYCLES(RESET_CYCLES),
        .COUNTED(COUNTED),
        .TIMEOUT(TIMEOUT),
        .PERCENT(PERCENT)
    ) tester (
        .digital_in ({sequencer_out[7], sequencer_out[6], clk}),
        .digital_out({finished, negative, scan_en, start, rst_n})
    );

    // progress of a long run: a line at each start and at the end of each measurement period
    int unsigned cycle   = 0;
    int unsigned periods = 0;
    logic        cal_before = 1'b0;
    logic        en_before  = 1'b0;

    always_ff @(posedge clk) begin
        cycle      <= cycle + 1;
        cal_before <= sequencer_out[1];
        en_before  <= sequencer_out[0];
        if (PROGRESS && sequencer_out[1] && !cal_before) begin
            if (en_before) begin
                periods <= periods + 1;
                $display("\nprogress: measurement period %0d of the %s conversion ended at cycle %0d",
                         periods + 1, negative ? "negative" : "positive", cycle);
            end else begin
                periods <= 0;
                $display("\nprogress: %s conversion started at cycle %0d", negative ? "negative" : "positive",
                         cycle);
            end
        end
    end

    // en, cal, chop, pump_en, fine, preset, load reversed, tester finished
    assign digital_out = {finished, negative, sequencer_out[5:0]};

endmodule
