// Conversion sequencer of the tsuba-drop sensor. Each start presets the calibration storage and
// calibrates for FIRST_CAL decisions, the last FINE_LAST of them on the fine pump, then alternates
// measurement periods of MEAS_COUNTED decisions, chopped A B B A, with fine calibration periods that end
// at the first reversal after CAL_CYCLES. Every flop runs on the falling edge, so each control change
// lands while the latch resets.

module sequencer #(
    parameter int PRESET_CYCLES = 128,
    parameter int FIRST_CAL     = 256,
    parameter int FINE_LAST     = 64,
    parameter int CAL_CYCLES    = 32,
    parameter int MEAS_COUNTED  = 128,
    parameter int BLANK         = 4,
    parameter int COUNTED       = 65536
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic dec,
    input  logic ready,
    input  logic scan_en,
    input  logic scan_in,
    output logic en,
    output logic cal,
    output logic chop,
    output logic pump_en,
    output logic fine,
    output logic preset,
    output logic busy,
    output logic scan_out
);

    localparam int COUNT_BITS  = 17;
    localparam int RESULT_BITS = COUNT_BITS + 2;
    localparam int QUARTER     = MEAS_COUNTED / 4;
    localparam int SLOT_BITS   = 16;
    localparam int COARSE_CAL  = FIRST_CAL - FINE_LAST;

    if (FINE_LAST < 1 || FINE_LAST > FIRST_CAL) begin : fine_last_check
        $error("FINE_LAST must lie between 1 and FIRST_CAL");
    end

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
    logic                   fine_reversed;
    logic                   have_direction;
    logic                   last_direction;
    logic                   range_flag;
    logic [COUNT_BITS-1:0]  ones;
    logic [COUNT_BITS-1:0]  counted;
    logic [RESULT_BITS-1:0] result;

    // the decision just made, as the falling edge sees it
    logic one;
    logic pumped_now;
    logic counted_now;
    logic reverses;
    logic at_limit;
    logic cal_done;
    logic conversion_done;
    logic [SLOT_BITS-1:0] pumped_next;

    assign one         = dec ^ chop;
    assign pumped_now  = pump_en && ready;
    assign counted_now = counting && ready;
    assign reverses    = pumped_now && have_direction && (dec != last_direction);
    assign at_limit    = pumped_now && (pumped + 1'b1 >= SLOT_BITS'(FIRST_CAL));
    assign pumped_next = pumped + SLOT_BITS'(pumped_now);

    // The first period always runs FIRST_CAL pumped decisions, so its offset is the one the offset
    // bench measures. A later period ends at a reversal against the decision just before it.
    always_comb begin
        if (first_period)
            cal_done = at_limit;
        else
            cal_done = at_limit || (reverses && (pumped + 1'b1 >= SLOT_BITS'(CAL_CYCLES)));
    end

    assign conversion_done = counted_now && (counted + 1'b1 >= COUNT_BITS'(COUNTED));

    // measurement slots: BLANK, A, BLANK, B B, BLANK, A
    localparam int A1_START = BLANK;
    localparam int B_BLANK  = A1_START + QUARTER;
    localparam int B_START  = B_BLANK + BLANK;
    localparam int A_BLANK  = B_START + 2 * QUARTER;
    localparam int A2_START = A_BLANK + BLANK;
    localparam int MEAS_END = A2_START + QUARTER;

    logic [SLOT_BITS-1:0] slot_next;

    assign slot_next = slot + 1'b1;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            slot           <= '0;
            pumped         <= '0;
            first_period   <= 1'b0;
            counting       <= 1'b0;
            fine_reversed  <= 1'b0;
            have_direction <= 1'b0;
            last_direction <= 1'b0;
            range_flag     <= 1'b0;
            ones           <= '0;
            counted        <= '0;
            en             <= 1'b0;
            cal            <= 1'b0;
            chop           <= 1'b0;
            pump_en        <= 1'b0;
            fine           <= 1'b0;
            preset         <= 1'b0;
            result         <= '0;
        end else begin
            // the decision just made
            if (counted_now) begin
                ones    <= ones + COUNT_BITS'(one);
                counted <= counted + 1'b1;
            end

            if (pumped_now) begin
                pumped         <= pumped_next;
                have_direction <= 1'b1;
                last_direction <= dec;
                if (reverses && fine)
                    fine_reversed <= 1'b1;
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
                        fine       <= 1'b0;
                        preset     <= 1'b1;
                        range_flag <= 1'b0;
                        ones       <= '0;
                        counted    <= '0;
                        result     <= '0;
                    end
                end

                PRESET: begin
                    slot <= slot_next;
                    if (slot_next >= SLOT_BITS'(PRESET_CYCLES)) begin
                        state          <= CALIBRATE;
                        slot           <= '0;
                        preset         <= 1'b0;
                        pump_en        <= 1'b1;
                        fine           <= (COARSE_CAL == 0);
                        pumped         <= '0;
                        fine_reversed  <= 1'b0;
                        have_direction <= 1'b0;
                        first_period   <= 1'b1;
                    end
                end

                CALIBRATE: begin
                    slot <= slot_next;
                    if (cal_done) begin
                        if (first_period ? !(fine_reversed || reverses) : at_limit)
                            range_flag <= 1'b1;
                        state        <= MEASURE;
                        slot         <= '0;
                        first_period <= 1'b0;
                        cal          <= 1'b0;
                        chop         <= 1'b0;
                        pump_en      <= 1'b0;
                    end else begin
                        if (slot_next >= SLOT_BITS'(BLANK))
                            pump_en <= 1'b1;

                        // The fine part of the first period starts with no direction, so its
                        // reversal test never compares a fine decision with a coarse one.
                        if (first_period && !fine && (pumped_next >= SLOT_BITS'(COARSE_CAL))) begin
                            fine           <= 1'b1;
                            have_direction <= 1'b0;
                        end
                    end
                end

                MEASURE: begin
                    if (conversion_done) begin
                        state    <= IDLE;
                        counting <= 1'b0;
                        en       <= 1'b0;
                        cal      <= 1'b0;
                        chop     <= 1'b0;
                        result   <= {1'b1, range_flag, ones + COUNT_BITS'(one)};
                    end else if (counting && !ready) begin
                        // An unresolved counted decision is replaced by the next one in the same
                        // slot, so every quarter counts exactly QUARTER resolved decisions.
                        counting <= 1'b1;
                    end else if (slot_next >= SLOT_BITS'(MEAS_END)) begin
                        state          <= CALIBRATE;
                        slot           <= '0;
                        counting       <= 1'b0;
                        cal            <= 1'b1;
                        chop           <= 1'b0;
                        pumped         <= '0;
                        have_direction <= 1'b0;
                    end else begin
                        slot <= slot_next;
                        case (slot_next)
                            SLOT_BITS'(B_BLANK): chop <= 1'b1;
                            SLOT_BITS'(A_BLANK): chop <= 1'b0;
                            default: ;
                        endcase
                        counting <= ((slot_next >= SLOT_BITS'(A1_START)) && (slot_next < SLOT_BITS'(B_BLANK)))
                                 || ((slot_next >= SLOT_BITS'(B_START))  && (slot_next < SLOT_BITS'(A_BLANK)))
                                 || ((slot_next >= SLOT_BITS'(A2_START)) && (slot_next < SLOT_BITS'(MEAS_END)));
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy     = (state != IDLE);
    assign scan_out = result[0];

endmodule
