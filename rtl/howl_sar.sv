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

    // The binary trials end at bit 1. A correction step of one LSB either way
    // follows at the code with bit 0 set, then the half-LSB step of the
    // finish. Each of those two is decided by a majority of VOTES decisions
    // at its code. The correction takes back a bit dropped while the detector
    // differential was still settling through the search pole, or by noise,
    // up to one LSB.
    localparam int TRIAL_BITS = 6;
    localparam int VOTES      = 3;

    typedef enum logic [2:0] {
        WAIT,
        SIGN,
        TRIAL,
        CORRECT,
        FINISH,
        DONE
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [1:0] vote;
    logic [1:0] agreed;
    logic       keep;
    logic       majority;
    logic       last_vote;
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
    // d is the half-LSB step, +1 toward the sign found when the last majority
    // keeps it. The applied correction is t / 2 LSB: sign(t) with
    // (|t| - 1) / 2 unit cells and the half cell.
    logic signed [10:0] code_signed;
    logic signed [10:0] total;
    logic        [10:0] total_abs;
    logic        [9:0]  finish_mag;
    logic               clipped;

    always_comb begin
        code_signed = sgn ? $signed({4'b0, mag}) : -$signed({4'b0, mag});
        total       = 11'sd2 * code_signed + ((sgn == majority) ? 11'sd1 : -11'sd1)
                      + 11'sd2 * $signed({5'b0, thr});
        total_abs   = total[10] ? 11'(-total) : 11'(total);
        finish_mag  = 10'((total_abs - 11'd1) >> 1);
        clipped     = finish_mag > 10'd127;
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // a trial is kept while the offset still has the sign found
    always_comb begin
        keep      = cmp == sgn;
        majority  = 3'(agreed) + 3'(keep) > 3'(VOTES / 2);
        last_vote = vote == 2'(VOTES - 1);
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

            // votes of the correction and of the finish
            if (state == CORRECT || state == FINISH) begin
                vote   <= last_vote ? '0 : vote + 2'd1;
                agreed <= last_vote ? '0 : agreed + 2'(keep);
            end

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
                    state     <= TRIAL;
                end

                // binary trials of bits 6 to 1, one decision each
                TRIAL: begin
                    if (!keep)
                        mag[bit_index] <= 1'b0;
                    mag[bit_index - 3'd1] <= 1'b1;
                    bit_index             <= bit_index - 3'd1;
                    if (bit_index == 3'(7 - TRIAL_BITS))
                        state <= CORRECT;
                end

                // one LSB up or down from the code with bit 0 set; the code
                // is odd here, so it stays within 0 to 127 but for 127 up
                CORRECT: begin
                    if (last_vote) begin
                        state <= FINISH;
                        if (!majority)
                            mag <= mag - 7'd1;
                        else if (mag != 7'd127)
                            mag <= mag + 7'd1;
                    end
                end

                // The half-LSB step is voted at the corrected code and the
                // threshold added on its last decision. sat marks a shortened
                // threshold, or a search that ended at full scale with the
                // offset possibly beyond the span.
                FINISH: begin
                    if (last_vote) begin
                        sgn      <= ~total[10];
                        mag      <= clipped ? 7'd127 : finish_mag[6:0];
                        half     <= 1'b1;
                        cal_done <= 1'b1;
                        sat      <= clipped | (majority & (mag == 7'd127));
                        state    <= DONE;
                    end
                end

                DONE: ;

                default: state <= DONE;

            endcase
        end
    end

endmodule
