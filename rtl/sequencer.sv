// Conversion sequencer for the tsuba-drop sensor.
// Each start presets the calibration storage, calibrates for FIRST_CAL decisions and then alternates
// calibration periods (at least CAL_CYCLES, until the pump direction reverses, at most FIRST_CAL) with
// measurement periods of MEAS_COUNTED decisions chopped A B B A, until COUNTED decisions are counted.
// Everything runs on the falling edge, so every control change lands while the latch resets, and the
// scan register holds {done, flag, count} for shifting out while scan_en is high.

module sequencer #(
    parameter int PRESET_CYCLES = 128,
    parameter int FIRST_CAL     = 256,
    parameter int CAL_CYCLES    = 32,
    parameter int MEAS_COUNTED  = 128,
    parameter int BLANK         = 4,
    parameter int COUNTED       = 65536
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic dec,
    input  logic scan_en,
    input  logic scan_in,
    output logic en,
    output logic cal,
    output logic chop,
    output logic pump_en,
    output logic preset,
    output logic busy,
    output logic scan_out
);

    localparam int COUNT_BITS  = 17;
    localparam int RESULT_BITS = COUNT_BITS + 2;
    localparam int QUARTER     = MEAS_COUNTED / 4;
    localparam int SLOT_BITS   = 16;

    typedef enum logic [2:0] {
        IDLE,
        PRESET,
        CALIBRATE,
        MEASURE
    } state_t;

    state_t                 state;
    logic [SLOT_BITS-1:0]   slot;
    logic [SLOT_BITS-1:0]   pumped;
    logic                   first_period;
    logic                   counting;
    logic                   reversed;
    logic                   have_direction;
    logic                   last_direction;
    logic                   range_flag;
    logic [COUNT_BITS-1:0]  ones;
    logic [COUNT_BITS-1:0]  counted;
    logic [RESULT_BITS-1:0] result;

    // one decision as the falling edge sees it
    logic one;
    logic reverses;
    logic cal_done;
    logic conversion_done;

    assign one      = dec ^ chop;
    assign reverses = pump_en && have_direction && (dec != last_direction);

    // Calibration stops at a reversal once CAL_CYCLES are pumped; the first period after preset always
    // runs FIRST_CAL pumped decisions, so its offset is the one the offset bench measures.
    always_comb begin
        if (first_period)
            cal_done = pump_en && (pumped + 1'b1 >= SLOT_BITS'(FIRST_CAL));
        else
            cal_done = pump_en && (((reversed || reverses) && (pumped + 1'b1 >= SLOT_BITS'(CAL_CYCLES)))
                                   || (pumped + 1'b1 >= SLOT_BITS'(FIRST_CAL)));
    end

    assign conversion_done = counting && (counted + 1'b1 >= COUNT_BITS'(COUNTED));

    // measurement slots: BLANK, A, BLANK, B B, BLANK, A
    localparam int A1_START = BLANK;
    localparam int B_BLANK  = A1_START + QUARTER;
    localparam int B_START  = B_BLANK + BLANK;
    localparam int A_BLANK  = B_START + 2 * QUARTER;
    localparam int A2_START = A_BLANK + BLANK;
    localparam int MEAS_END = A2_START + QUARTER;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            slot           <= '0;
            pumped         <= '0;
            first_period   <= 1'b0;
            counting       <= 1'b0;
            reversed       <= 1'b0;
            have_direction <= 1'b0;
            last_direction <= 1'b0;
            range_flag     <= 1'b0;
            ones           <= '0;
            counted        <= '0;
            en             <= 1'b0;
            cal            <= 1'b0;
            chop           <= 1'b0;
            pump_en        <= 1'b0;
            preset         <= 1'b0;
            result         <= '0;
        end else begin
            // the decision just made
            if (counting) begin
                ones    <= ones + COUNT_BITS'(one);
                counted <= counted + 1'b1;
            end

            if (pump_en) begin
                pumped         <= pumped + 1'b1;
                have_direction <= 1'b1;
                last_direction <= dec;
                if (reverses)
                    reversed <= 1'b1;
            end

            if (scan_en)
                result <= {scan_in, result[RESULT_BITS-1:1]};

            // the next decision
            case (state)
                IDLE: begin
                    counting <= 1'b0;
                    pump_en  <= 1'b0;
                    if (start) begin
                        state      <= PRESET;
                        slot       <= '0;
                        en         <= 1'b1;
                        cal        <= 1'b1;
                        chop       <= 1'b0;
                        preset     <= 1'b1;
                        range_flag <= 1'b0;
                        ones       <= '0;
                        counted    <= '0;
                        result     <= '0;
                    end
                end

                PRESET: begin
                    slot <= slot + 1'b1;
                    if (slot + 1'b1 >= SLOT_BITS'(PRESET_CYCLES)) begin
                        state          <= CALIBRATE;
                        slot           <= '0;
                        preset         <= 1'b0;
                        pump_en        <= 1'b1;
                        pumped         <= '0;
                        reversed       <= 1'b0;
                        have_direction <= 1'b0;
                        first_period   <= 1'b1;
                    end
                end

                CALIBRATE: begin
                    slot <= slot + 1'b1;
                    if (cal_done) begin
                        if (!(reversed || reverses))
                            range_flag <= 1'b1;
                        state        <= MEASURE;
                        slot         <= '0;
                        first_period <= 1'b0;
                        cal          <= 1'b0;
                        chop         <= 1'b0;
                        pump_en      <= 1'b0;
                    end else if (slot + 1'b1 >= SLOT_BITS'(BLANK)) begin
                        pump_en <= 1'b1;
                    end
                end

                MEASURE: begin
                    slot <= slot + 1'b1;
                    counting <= 1'b0;
                    if (conversion_done) begin
                        state   <= IDLE;
                        en      <= 1'b0;
                        cal     <= 1'b0;
                        chop    <= 1'b0;
                        result  <= {1'b1, range_flag, ones + COUNT_BITS'(one)};
                    end else if (slot + 1'b1 >= SLOT_BITS'(MEAS_END)) begin
                        state          <= CALIBRATE;
                        slot           <= '0;
                        cal            <= 1'b1;
                        chop           <= 1'b0;
                        pumped         <= '0;
                        reversed       <= 1'b0;
                        have_direction <= 1'b0;
                    end else begin
                        case (slot + 1'b1)
                            SLOT_BITS'(B_BLANK): chop <= 1'b1;
                            SLOT_BITS'(A_BLANK): chop <= 1'b0;
                            default: ;
                        endcase
                        counting <= ((slot + 1'b1 >= SLOT_BITS'(A1_START)) && (slot + 1'b1 < SLOT_BITS'(B_BLANK)))
                                 || ((slot + 1'b1 >= SLOT_BITS'(B_START))  && (slot + 1'b1 < SLOT_BITS'(A_BLANK)))
                                 || ((slot + 1'b1 >= SLOT_BITS'(A2_START)) && (slot + 1'b1 < SLOT_BITS'(MEAS_END)));
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy     = (state != IDLE);
    assign scan_out = result[0];

endmodule
