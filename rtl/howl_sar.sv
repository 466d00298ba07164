// ----------------------------------------------------------------------------
// howl_sar.sv  Offset calibration search and threshold add
// ----------------------------------------------------------------------------

module howl_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    input  logic [5:0] thr,
    input  logic       load,
    input  logic [7:0] code,
    input  logic       rf_open,
    output logic       sgn,
    output logic [6:0] mag,
    output logic       half,
    output logic       cal_done,
    output logic       sat,
    output logic       shunt
);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The detector gates charge their 4 pF couplings from a feed of five bias
    // units (about 0.5 uA) and the detector pair offset moves by millivolts
    // while they do, so the sign decision waits 8 periods after the reset
    // release, not 4.
    localparam int WAIT_PERIODS = 8;

    // The last bits set the residual, so each is decided by a majority of
    // VOTES decisions at the same code. Through the search pole the noise
    // of successive decisions is partly shared, so a vote sharpens a
    // decision by less than sqrt(VOTES).
    localparam int VOTED_BITS = 2;
    localparam int VOTES      = 3;

    typedef enum logic [2:0] {
        WAIT,
        SIGN,
        SEARCH,
        FINISH,
        DONE
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [1:0] vote;
    logic [1:0] agreed;
    logic       voted;
    logic       keep;
    logic       sync_1;
    logic       sync_2;
    logic       arst_n;
    logic       gclk;

    assign arst_n = en & bias_ok;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // The search steps on the falling edge of clk, so the gate latch is
    // transparent while clk is high and the gated clock is the inverted one.
    // Once cal_done is set no flop toggles until en falls.
    logic clk_n;
    logic gate_open;

    assign clk_n = ~clk;

    always_latch begin
        if (clk)
            gate_open = ~cal_done;
    end

    assign gclk = clk_n & gate_open;

    // ------------------------------------------------------------------------
    // Input shunt
    // ------------------------------------------------------------------------

    // rf_in is shorted from reset until cal_done, so a sender on the air
    // never reaches the search, unless rf_open asks for the input to stay
    // open while a steady blocker is nulled with the offset.
    assign shunt = ~cal_done & ~rf_open;

    // ------------------------------------------------------------------------
    // Reset release synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            sync_1 <= 1'b0;
            sync_2 <= 1'b0;
        end else begin
            sync_1 <= 1'b1;
            sync_2 <= sync_1;
        end
    end

    // ------------------------------------------------------------------------
    // Finish arithmetic in half-LSB units
    // ------------------------------------------------------------------------

    // t = 2 c + d + 2 thr is always odd, so it never lands on a signed zero.
    // The applied correction is t / 2 LSB: sign(t) with (|t| - 1) / 2 unit
    // cells and the half cell.
    logic signed [10:0] code_signed;
    logic signed [10:0] total;
    logic        [10:0] total_abs;
    logic        [9:0]  finish_mag;
    logic               clipped;

    always_comb begin
        code_signed = sgn ? $signed({4'b0, mag}) : -$signed({4'b0, mag});
        total       = 11'sd2 * code_signed + (sgn ? 11'sd1 : -11'sd1)
                      + 11'sd2 * $signed({5'b0, thr});
        total_abs   = total[10] ? 11'(-total) : 11'(total);
        finish_mag  = 10'((total_abs - 11'd1) >> 1);
        clipped     = finish_mag > 10'd127;
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // a trial bit is kept while the offset still has the sign found
    always_comb begin
        voted = bit_index < 3'(VOTED_BITS);
        if (voted)
            keep = 3'(agreed) + 3'(cmp == sgn) > 3'(VOTES / 2);
        else
            keep = cmp == sgn;
    end

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd6;
            vote      <= '0;
            agreed    <= '0;
            sgn       <= 1'b0;
            mag       <= '0;
            half      <= 1'b0;
            cal_done  <= 1'b0;
            sat       <= 1'b0;
        end else if (sync_2) begin
            unique case (state)

                // A code loaded at the release is applied as a finished
                // calibration, so no decision is read and thr is not added.
                WAIT: begin
                    if (load && count == '0) begin
                        sgn      <= code[7];
                        mag      <= code[6:0];
                        half     <= 1'b1;
                        cal_done <= 1'b1;
                        sat      <= &code[6:0];
                        state    <= DONE;
                    end else begin
                        count <= count + 4'd1;
                        if (count == 4'(WAIT_PERIODS - 1))
                            state <= SIGN;
                    end
                end

                // decision taken at code zero
                SIGN: begin
                    sgn       <= cmp;
                    mag       <= 7'b100_0000;
                    bit_index <= 3'd6;
                    state     <= SEARCH;
                end

                // a voted bit holds its code until its last decision
                SEARCH: begin
                    if (voted && vote != 2'(VOTES - 1)) begin
                        vote   <= vote + 2'd1;
                        agreed <= agreed + 2'(cmp == sgn);
                    end else begin
                        vote   <= '0;
                        agreed <= '0;
                        if (!keep)
                            mag[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= FINISH;
                        end else begin
                            mag[bit_index - 3'd1] <= 1'b1;
                            bit_index             <= bit_index - 3'd1;
                        end
                    end
                end

                // sat marks a shortened threshold, or a search that ended at
                // full scale with the offset possibly beyond the span
                FINISH: begin
                    sgn      <= ~total[10];
                    mag      <= clipped ? 7'd127 : finish_mag[6:0];
                    half     <= 1'b1;
                    cal_done <= 1'b1;
                    sat      <= clipped | (mag == 7'd127);
                    state    <= DONE;
                end

                DONE: ;

                default: state <= DONE;

            endcase
        end
    end

endmodule
