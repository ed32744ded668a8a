// Conversion sequencer of the tsuba-drop sensor. Each start presets the calibration storage and
// calibrates for FIRST_CAL decisions, the last FINE_LAST of them on the fine pump, then alternates
// measurement periods of MEAS_COUNTED decisions, chopped A B B A, with fine calibration periods that end
// at the first reversal after CAL_CYCLES. Every flop runs on the falling edge, so each control change
// lands while the latch resets. dec and ready go straight into capture flops beside the controls of
// their decision, and all arithmetic on them happens one cycle later, so the controls of the next
// decision are already out: a period or phase whose last decision may still fail to resolve waits one
// guard decision, neither counted nor pumped, before it ends. The result is read through its own shift
// register, loaded when scan_en rises.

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
    if (MEAS_COUNTED < 4 || MEAS_COUNTED % 4 != 0 || COUNTED % MEAS_COUNTED != 0) begin : counted_check
        $error("MEAS_COUNTED must be a multiple of 4 and COUNTED a multiple of MEAS_COUNTED");
    end
    if (BLANK < 1 || CAL_CYCLES < 1 || CAL_CYCLES > FIRST_CAL || FIRST_CAL >= 2 ** SLOT_BITS) begin : cycles_check
        $error("BLANK and CAL_CYCLES must be at least 1, CAL_CYCLES at most FIRST_CAL");
    end

    typedef enum logic [1:0] {
        IDLE,
        PRESET,
        CALIBRATE,
        MEASURE
    } state_t;

    // chop phases of a measurement period
    typedef enum logic [1:0] {
        FIRST_A,
        BOTH_B,
        LAST_A
    } phase_t;

    state_t                 state;
    phase_t                 phase;
    logic [SLOT_BITS-1:0]   slot;
    logic [SLOT_BITS-1:0]   pumped;
    logic [SLOT_BITS-1:0]   phase_counted;
    logic                   first_period;
    logic                   counting;
    logic                   fine_reversed;
    logic                   have_direction;
    logic                   last_direction;
    logic                   range_flag;
    logic [COUNT_BITS-1:0]  ones;
    logic [COUNT_BITS-1:0]  counted;
    logic [RESULT_BITS-1:0] result;
    logic [RESULT_BITS-1:0] scan_shift;
    logic                   scan_en_before;

    // capture flops: the decision just made and the controls it was made under
    logic dec_q;
    logic ready_q;
    logic chop_q;
    logic counting_q;
    logic pump_q;
    logic fine_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dec_q      <= 1'b0;
            ready_q    <= 1'b0;
            chop_q     <= 1'b0;
            counting_q <= 1'b0;
            pump_q     <= 1'b0;
            fine_q     <= 1'b0;
        end else begin
            dec_q      <= dec;
            ready_q    <= ready;
            chop_q     <= chop;
            counting_q <= counting;
            pump_q     <= pump_en;
            fine_q     <= fine;
        end
    end

    // the captured decision, one cycle after it was made
    logic                  counted_now;
    logic                  pumped_now;
    logic                  directed;
    logic                  reverses;
    logic [COUNT_BITS-1:0] ones_next;
    logic [COUNT_BITS-1:0] counted_next;
    logic [SLOT_BITS-1:0]  phase_next;
    logic [SLOT_BITS-1:0]  pumped_next;
    logic [SLOT_BITS-1:0]  phase_target;
    logic                  cal_done;

    assign counted_now  = counting_q && ready_q;
    assign pumped_now   = pump_q && ready_q;
    assign ones_next    = ones + COUNT_BITS'(counted_now && (dec_q ^ chop_q));
    assign counted_next = counted + COUNT_BITS'(counted_now);
    assign phase_next   = phase_counted + SLOT_BITS'(counted_now);
    assign pumped_next  = pumped + SLOT_BITS'(pumped_now);
    assign phase_target = (phase == BOTH_B) ? SLOT_BITS'(2 * QUARTER) : SLOT_BITS'(QUARTER);

    // The coarse decision still in flight when the first period turns fine sets no direction, so the
    // fine part's reversal test never compares a fine decision with a coarse one.
    assign directed = pumped_now && (fine_q == fine);
    assign reverses = directed && have_direction && (dec_q != last_direction);

    // The first period always runs FIRST_CAL pumped decisions, so its offset is the one the offset
    // bench measures. A later period also ends at a reversal against the decision just before it.
    assign cal_done = (pumped_next >= SLOT_BITS'(FIRST_CAL))
                   || (!first_period && reverses && (pumped_next >= SLOT_BITS'(CAL_CYCLES)));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            phase          <= FIRST_A;
            slot           <= '0;
            pumped         <= '0;
            phase_counted  <= '0;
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
            // the captured decision
            ones          <= ones_next;
            counted       <= counted_next;
            phase_counted <= phase_next;
            pumped        <= pumped_next;
            if (directed) begin
                have_direction <= 1'b1;
                last_direction <= dec_q;
                if (reverses && fine_q)
                    fine_reversed <= 1'b1;
            end

            // the controls of the decision after the one in flight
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
                    slot <= slot + 1'b1;
                    if (slot + 1'b1 >= SLOT_BITS'(PRESET_CYCLES)) begin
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
                    if (cal_done) begin
                        if (first_period ? !(fine_reversed || (reverses && fine_q))
                                         : (pumped_next >= SLOT_BITS'(FIRST_CAL)))
                            range_flag <= 1'b1;
                        state         <= MEASURE;
                        phase         <= FIRST_A;
                        phase_counted <= '0;
                        slot          <= SLOT_BITS'(BLANK - 1);
                        first_period  <= 1'b0;
                        cal           <= 1'b0;
                        chop          <= 1'b0;
                        pump_en       <= 1'b0;
                    end else if (slot != '0) begin
                        slot    <= slot - 1'b1;
                        pump_en <= 1'b0;
                    end else begin
                        // a guard decision when the one in flight may be the last
                        pump_en <= (pumped_next + SLOT_BITS'(pump_en) < SLOT_BITS'(FIRST_CAL));
                        if (first_period && !fine && (pumped_next + SLOT_BITS'(pump_en) >= SLOT_BITS'(COARSE_CAL))) begin
                            fine           <= 1'b1;
                            have_direction <= 1'b0;
                        end
                    end
                end

                MEASURE: begin
                    if (slot != '0) begin
                        slot     <= slot - 1'b1;
                        counting <= 1'b0;
                    end else if (phase_next + SLOT_BITS'(counting) < phase_target) begin
                        counting <= 1'b1;
                    end else if (counting) begin
                        // guard: the phase's last counted decision is in flight
                        counting <= 1'b0;
                    end else begin
                        phase_counted <= '0;
                        slot          <= SLOT_BITS'(BLANK - 1);
                        case (phase)
                            FIRST_A: begin
                                phase <= BOTH_B;
                                chop  <= 1'b1;
                            end
                            BOTH_B: begin
                                phase <= LAST_A;
                                chop  <= 1'b0;
                            end
                            default: begin
                                phase <= FIRST_A;
                                if (counted_next >= COUNT_BITS'(COUNTED)) begin
                                    state  <= IDLE;
                                    en     <= 1'b0;
                                    cal    <= 1'b0;
                                    result <= {1'b1, range_flag, ones_next};
                                end else begin
                                    state          <= CALIBRATE;
                                    cal            <= 1'b1;
                                    pumped         <= '0;
                                    have_direction <= 1'b0;
                                end
                            end
                        endcase
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // scan: load on the first falling edge with scan_en high, then shift
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scan_en_before <= 1'b0;
            scan_shift     <= '0;
        end else begin
            scan_en_before <= scan_en;
            if (scan_en && !scan_en_before)
                scan_shift <= result;
            else if (scan_en)
                scan_shift <= {scan_in, scan_shift[RESULT_BITS-1:1]};
        end
    end

    assign busy     = (state != IDLE);
    assign scan_out = scan_shift[0];

endmodule
