// Testbench-side tester for the whole-circuit benches: resets the sequencer, runs one conversion per
// load polarity, reads each result through scan and prints the decisions that took the input's sign.
// It runs on the rising edge, half a cycle away from the sequencer's falling edge. Each report starts
// with a newline because ngspice's progress line ends in a bare carriage return. Every output starts
// at 0, because an output that started at 1 read 0 in a transient that followed an earlier one and
// a reset in the same deck.

module scan_tester #(
    parameter int RESET_CYCLES = 40,
    parameter int COUNTED      = 64,
    parameter int TIMEOUT      = 4000,
    parameter bit PERCENT      = 0
) (
    input  logic [2:0] digital_in,
    output logic [4:0] digital_out
);

    localparam int RESULT_BITS = 19;

    typedef enum logic [2:0] {
        RESET,
        START,
        WAIT_BUSY,
        WAIT_DONE,
        SCAN,
        FINISHED
    } state_t;

    logic clk;
    logic busy;
    logic scan_out;

    logic rst_n;
    logic start;
    logic scan_en;
    logic positive;
    logic negative;
    logic finished;

    state_t                 state = RESET;
    int                     cycles = 0;
    int                     waited = 0;
    int                     bit_index = 0;
    logic [RESULT_BITS-1:0] scanned = '0;
    logic [RESULT_BITS-1:0] word;
    int                     ones;

    assign clk      = digital_in[0];
    assign busy     = digital_in[1];
    assign scan_out = digital_in[2];

    assign finished    = (state == FINISHED);
    assign negative    = !positive;
    assign digital_out = {finished, negative, scan_en, start, rst_n};

    initial begin
        rst_n    = 1'b0;
        start    = 1'b0;
        scan_en  = 1'b0;
        positive = 1'b1;
    end

    always @(posedge clk) begin
        cycles <= cycles + 1;

        case (state)
            RESET: begin
                if (cycles >= RESET_CYCLES) begin
                    rst_n <= 1'b1;
                    state <= START;
                end
            end

            START: begin
                start  <= 1'b1;
                waited <= 0;
                state  <= WAIT_BUSY;
            end

            WAIT_BUSY: begin
                start  <= 1'b0;
                waited <= waited + 1;
                if (busy) begin
                    waited <= 0;
                    state  <= WAIT_DONE;
                end else if (waited > 4) begin
                    $display("\nscan_tester: the sequencer never became busy");
                    state <= FINISHED;
                end
            end

            WAIT_DONE: begin
                waited <= waited + 1;
                if (!busy) begin
                    // the sequencer loads its scan register at the falling edge after scan_en rises
                    bit_index <= 0;
                    scan_en   <= 1'b1;
                    state     <= SCAN;
                end else if (waited > TIMEOUT) begin
                    $display("\nscan_tester: no result within %0d cycles", TIMEOUT);
                    state <= FINISHED;
                end
            end

            SCAN: begin
                scanned   <= {scan_out, scanned[RESULT_BITS-1:1]};
                bit_index <= bit_index + 1;
                if (bit_index == RESULT_BITS - 1) begin
                    scan_en <= 1'b0;
                    word = {scan_out, scanned[RESULT_BITS-1:1]};
                    ones = int'(word[16:0]);
                    $display("\nones_%s = %0d", positive ? "pos" : "neg", ones);
                    $display("\nflag_%s = %0d", positive ? "pos" : "neg", word[17]);
                    if (!word[18])
                        $display("\nscan_tester: done bit clear, result not final");
                    else if (ones > COUNTED)
                        $display("\nscan_tester: count %0d above %0d decisions", ones, COUNTED);
                    else if (PERCENT)
                        $display("\nagree_pct = %0.2f", 100.0 * (positive ? ones : COUNTED - ones) / COUNTED);
                    else
                        $display("\nagree = %0d", positive ? ones : COUNTED - ones);
                    if (positive) begin
                        positive <= 1'b0;
                        state    <= START;
                    end else begin
                        state <= FINISHED;
                    end
                end
            end

            default: ;
        endcase
    end

endmodule
