// Decision-level reference of the sequencer for one instance, checked against its outputs every cycle

module scoreboard #(
    parameter int PRESET_CYCLES = 128,
    parameter int FIRST_CAL     = 256,
    parameter int FINE_LAST     = 64,
    parameter int CAL_CYCLES    = 32,
    parameter int MEAS_COUNTED  = 128,
    parameter int BLANK         = 4,
    parameter int COUNTED       = 65536,
    parameter     NAME          = "a"
) (
    input logic clk,
    input logic rst_n,
    input logic start,
    input logic scan_en,
    input logic scan_in,
    input logic dec,
    input logic ready,
    input logic en,
    input logic cal,
    input logic chop,
    input logic pump_en,
    input logic fine,
    input logic preset,
    input logic busy,
    input logic scan_out
);

    localparam int QUARTER     = MEAS_COUNTED / 4;
    localparam int RESULT_BITS = 19;

    typedef enum int {
        IDLE,
        PRESETTING,
        FIRST_PERIOD,
        MEASURING,
        LATER_PERIOD
    } mode_t;

    // the controls of one decision, with the sequencer's internal counted tag
    typedef struct packed {
        logic en;
        logic cal;
        logic chop;
        logic pump;
        logic fine;
        logic preset;
        logic counted;
    } controls_t;

    string case_name = "";
    int    failures  = 0;

    // Checks start at the first reset and stop at the first mismatch of a conversion, because the
    // reference cannot follow a sequencer that has left it. A start or a reset arms them again.
    bit checking = 1'b0;
    int decisions = 0;

    // reference state, as the sequencer knows it: decisions up to the one before the one in flight
    mode_t     mode = IDLE;
    controls_t upcoming = '0;
    controls_t known = '0;
    logic      known_dec = 1'b0;
    logic      known_ready = 1'b0;
    int        preset_planned = 0;
    int        pumped_known = 0;
    logic      fine_mode = 1'b0;
    bit        have_fine = 1'b0;
    logic      last_fine = 1'b0;
    bit        fine_reversed = 1'b0;
    bit        have_last = 1'b0;
    logic      last_pumped = 1'b0;
    bit        reversed_now = 1'b0;
    int        phase = 0;
    int        blanks_planned = 0;
    int        counted_known = 0;
    int        total_counted = 0;
    int        ones = 0;
    logic      flag = 1'b0;
    logic [RESULT_BITS-1:0] result = '0;

    // scan register
    logic [RESULT_BITS-1:0] shift = '0;
    logic                   scan_en_before = 1'b0;
    logic [RESULT_BITS-1:0] loaded = '0;

    // what a testbench may read: the decision made at the last rising edge and what was seen before it
    controls_t now = '0;
    bit        converting = 1'b0;
    int        segment = 0;        // counts phases and calibration periods
    int        phase_target = 0;
    int        phase_seen = 0;     // resolved counted decisions of this phase, made before it
    int        period_seen = 0;    // resolved pumped decisions of this calibration period, made before it
    int        period_lengths[$];  // resolved pumped decisions of each period of the last conversion

    task automatic fail(string text);
        failures++;
        $display("FAIL %s: %s: %s", case_name, NAME, text);
    endtask

    function automatic string where();
        string name;
        name = (phase == 0) ? "A1" : "A2";
        if (phase == 1)
            name = "B";
        case (mode)
            IDLE:         return "idle";
            PRESETTING:   return $sformatf("preset, %0d of %0d set", preset_planned, PRESET_CYCLES);
            FIRST_PERIOD: return $sformatf("first calibration, %0d resolved pumped known", pumped_known);
            MEASURING:    return $sformatf("measurement phase %s, %0d blanks, %0d counted known, %0d in all",
                                           name, blanks_planned, counted_known, total_counted);
            default:      return $sformatf("calibration period %0d, %0d resolved pumped known",
                                           period_lengths.size(), pumped_known);
        endcase
    endfunction

    // phases and periods

    function automatic controls_t active();
        controls_t next;
        next    = '0;
        next.en = 1'b1;
        return next;
    endfunction

    function automatic controls_t begin_phase(int number);
        controls_t next;
        mode           = MEASURING;
        phase          = number;
        phase_target   = (number == 1) ? 2 * QUARTER : QUARTER;
        counted_known  = 0;
        blanks_planned = 1;
        phase_seen     = 0;
        segment++;
        next      = active();
        next.chop = (number == 1);
        return next;
    endfunction

    function automatic void begin_period();
        pumped_known = 0;
        have_last    = 1'b0;
        reversed_now = 1'b0;
        period_seen  = 0;
        segment++;
    endfunction

    function automatic string lengths();
        int shortest, longest;
        if (period_lengths.size() == 0)
            return "no calibration period";
        shortest = FIRST_CAL;
        longest  = 0;
        for (int index = 1; index < period_lengths.size(); index++) begin
            shortest = (period_lengths[index] < shortest) ? period_lengths[index] : shortest;
            longest  = (period_lengths[index] > longest) ? period_lengths[index] : longest;
        end
        if (period_lengths.size() == 1)
            return $sformatf("a first calibration of %0d resolved pumped decisions", period_lengths[0]);
        return $sformatf("a first calibration of %0d resolved pumped decisions and %0d later ones of %0d to %0d",
                         period_lengths[0], period_lengths.size() - 1, shortest, longest);
    endfunction

    function automatic void end_period();
        period_lengths.push_back(pumped_known);
    endfunction

    // pumped decisions run while the resolved ones known and the one in flight stay under FIRST_CAL
    function automatic controls_t pumped(logic in_flight);
        controls_t next;
        next      = active();
        next.cal  = 1'b1;
        next.pump = (pumped_known + int'(in_flight) < FIRST_CAL);
        next.fine = fine_mode;
        return next;
    endfunction

    // the decision that the sequencer acts on at this edge
    function automatic void learn();
        reversed_now = 1'b0;
        if (known.pump && known_ready) begin
            if (mode == FIRST_PERIOD) begin
                pumped_known++;
                if (known.fine) begin
                    if (have_fine && known_dec != last_fine)
                        fine_reversed = 1'b1;
                    have_fine = 1'b1;
                    last_fine = known_dec;
                end
            end else if (mode == LATER_PERIOD) begin
                pumped_known++;
                reversed_now = have_last && known_dec != last_pumped;
                have_last    = 1'b1;
                last_pumped  = known_dec;
            end
        end
        if (known.counted && known_ready) begin
            counted_known++;
            total_counted++;
            ones += int'(known_dec ^ known.chop);
        end
    endfunction

    // the controls of the decision after the one in flight
    function automatic controls_t plan(controls_t flight);
        controls_t next;
        next = '0;
        case (mode)
            IDLE: begin
                if (start === 1'b1) begin
                    total_counted  = 0;
                    ones           = 0;
                    flag           = 1'b0;
                    result         = '0;
                    checking       = 1'b1;
                    mode           = PRESETTING;
                    preset_planned = 1;
                    period_lengths.delete();
                    next        = active();
                    next.cal    = 1'b1;
                    next.preset = 1'b1;
                end
            end

            PRESETTING: begin
                if (preset_planned < PRESET_CYCLES) begin
                    preset_planned++;
                    next        = active();
                    next.cal    = 1'b1;
                    next.preset = 1'b1;
                end else begin
                    mode          = FIRST_PERIOD;
                    fine_mode     = (FIRST_CAL == FINE_LAST);
                    have_fine     = 1'b0;
                    fine_reversed = 1'b0;
                    begin_period();
                    next = pumped(flight.pump);
                end
            end

            FIRST_PERIOD: begin
                if (pumped_known >= FIRST_CAL) begin
                    if (!fine_reversed)
                        flag = 1'b1;
                    end_period();
                    next = begin_phase(0);
                end else begin
                    if (pumped_known + int'(flight.pump) >= FIRST_CAL - FINE_LAST)
                        fine_mode = 1'b1;
                    next = pumped(flight.pump);
                end
            end

            MEASURING: begin
                if (blanks_planned < BLANK) begin
                    blanks_planned++;
                    next      = active();
                    next.chop = (phase == 1);
                end else if (counted_known + int'(flight.counted) < phase_target) begin
                    next         = active();
                    next.chop    = (phase == 1);
                    next.counted = 1'b1;
                end else if (flight.counted) begin
                    // guard
                    next      = active();
                    next.chop = (phase == 1);
                end else if (phase < 2) begin
                    next = begin_phase(phase + 1);
                end else if (total_counted >= COUNTED) begin
                    result = {1'b1, flag, 17'(ones)};
                    mode   = IDLE;
                end else begin
                    mode           = LATER_PERIOD;
                    blanks_planned = 1;
                    begin_period();
                    next     = active();
                    next.cal = 1'b1;
                end
            end

            default: begin
                if (blanks_planned < BLANK) begin
                    blanks_planned++;
                    next     = active();
                    next.cal = 1'b1;
                end else if (pumped_known >= FIRST_CAL) begin
                    flag = 1'b1;
                    end_period();
                    next = begin_phase(0);
                end else if (reversed_now && pumped_known >= CAL_CYCLES) begin
                    // the pumped decision in flight is still pumped
                    end_period();
                    next = begin_phase(0);
                end else begin
                    next = pumped(flight.pump);
                end
            end
        endcase
        return next;
    endfunction

    always @(negedge clk or negedge rst_n) begin
        controls_t flight;
        if (!rst_n) begin
            mode           = IDLE;
            converting     = 1'b0;
            upcoming       = '0;
            known          = '0;
            known_dec      = 1'b0;
            known_ready    = 1'b0;
            fine_mode      = 1'b0;
            flag           = 1'b0;
            result         = '0;
            shift          = '0;
            scan_en_before = 1'b0;
            total_counted  = 0;
            ones           = 0;
            decisions      = 0;
            checking       = 1'b1;
            period_lengths.delete();
        end else begin
            decisions++;

            // A load takes the result from before this edge, so the scan goes first.
            if (scan_en && !scan_en_before) begin
                shift  = result;
                loaded = result;
            end else if (scan_en) begin
                shift = {scan_in, shift[RESULT_BITS-1:1]};
            end
            scan_en_before = scan_en;

            // what was seen of the decision just made
            flight = upcoming;
            if (flight.counted && ready)
                phase_seen++;
            if (flight.pump && ready)
                period_seen++;

            learn();
            upcoming    = plan(flight);
            converting  = (mode != IDLE);
            known       = flight;
            known_dec   = dec;
            known_ready = ready;
        end
    end

    // compare at the rising edge, where the analog top takes the controls
    always @(posedge clk) begin
        string text;
        now = upcoming;
        if (checking) begin
            text = "";
            if (en !== upcoming.en)
                text = {text, $sformatf(" en %b, expected %b;", en, upcoming.en)};
            if (cal !== upcoming.cal)
                text = {text, $sformatf(" cal %b, expected %b;", cal, upcoming.cal)};
            if (chop !== upcoming.chop)
                text = {text, $sformatf(" chop %b, expected %b;", chop, upcoming.chop)};
            if (pump_en !== upcoming.pump)
                text = {text, $sformatf(" pump_en %b, expected %b;", pump_en, upcoming.pump)};
            if (upcoming.pump && fine !== upcoming.fine)
                text = {text, $sformatf(" fine %b, expected %b;", fine, upcoming.fine)};
            if (preset !== upcoming.preset)
                text = {text, $sformatf(" preset %b, expected %b;", preset, upcoming.preset)};
            if (busy !== (mode != IDLE))
                text = {text, $sformatf(" busy %b, expected %b;", busy, mode != IDLE)};
            if (scan_out !== shift[0])
                text = {text, $sformatf(" scan_out %b, expected %b;", scan_out, shift[0])};
            if (text != "") begin
                fail($sformatf("decision %0d after reset (%s):%s later checks of this conversion skipped",
                               decisions, where(), text));
                checking = 1'b0;
            end
        end
    end

endmodule
