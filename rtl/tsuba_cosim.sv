// d_cosim wrapper: vlnggen reorders ports, so the sequencer is seen through one input and one output vector.

module tsuba_cosim #(
    parameter int PRESET_CYCLES = 128,
    parameter int FIRST_CAL     = 256,
    parameter int FINE_LAST     = 64,
    parameter int CAL_CYCLES    = 32,
    parameter int MEAS_COUNTED  = 128,
    parameter int BLANK         = 4,
    parameter int COUNTED       = 65536
) (
    input  logic [6:0] digital_in,
    output logic [7:0] digital_out
);

    sequencer #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .FIRST_CAL(FIRST_CAL),
        .FINE_LAST(FINE_LAST),
        .CAL_CYCLES(CAL_CYCLES),
        .MEAS_COUNTED(MEAS_COUNTED),
        .BLANK(BLANK),
        .COUNTED(COUNTED)
    ) sequencer (
        .clk     (digital_in[0]),
        .rst_n   (digital_in[1]),
        .start   (digital_in[2]),
        .dec     (digital_in[3]),
        .ready   (digital_in[4]),
        .scan_en (digital_in[5]),
        .scan_in (digital_in[6]),
        .en      (digital_out[0]),
        .cal     (digital_out[1]),
        .chop    (digital_out[2]),
        .pump_en (digital_out[3]),
        .fine    (digital_out[4]),
        .preset  (digital_out[5]),
        .busy    (digital_out[6]),
        .scan_out(digital_out[7])
    );

endmodule
