// ----------------------------------------------------------------------------
// howl_sar_listen_tb.sv  Listening activity of the routed netlist
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module howl_sar_listen_tb;

    localparam real PERIOD_NS      = 4000.0;
    localparam int  LISTEN_PERIODS = 250;
    localparam real OFFSET_LSB     = -3.25;
    localparam int  THRESHOLD      = 8;

    // -3 from the search plus half an LSB toward the offset, then 8 LSB of
    // threshold: +4.5 LSB (design-review R2)
    localparam logic [8:0] EXPECTED_CODE = {1'b1, 7'd4, 1'b1};

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp;
    logic [5:0] thr;
    logic       load = 1'b0;
    logic [7:0] code = 8'd0;
    logic       sgn;
    logic [6:0] mag;
    logic       half;
    logic       cal_done;
    logic       sat;
    logic       shunt;
    logic       listening = 1'b0;
    logic [7:0] bits = 8'hb5;
    string      vcd;

    howl_sar dut (
        .clk      (clk),
        .en       (en),
        .bias_ok  (bias_ok),
        .cmp      (cmp),
        .thr      (thr),
        .load     (load),
        .code     (code),
        .rf_open  (1'b0),
        .sgn      (sgn),
        .mag      (mag),
        .half     (half),
        .cal_done (cal_done),
        .sat      (sat),
        .shunt    (shunt)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // During calibration it answers from the offset. While listening it gives
    // received bits from an 8-bit LFSR, one a period.
    always @(posedge clk) begin
        if (listening) begin
            bits <= {bits[6:0], bits[7] ^ bits[5] ^ bits[4] ^ bits[3]};
            cmp  <= #20 bits[7];
        end else begin
            cmp <= #20 (OFFSET_LSB - (sgn ? 1.0 : -1.0) * (real'(mag) + (half ? 0.5 : 0.0))) > 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Calibration, then the listening window
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no +vcd= file given");

        en      = 1'b0;
        bias_ok = 1'b1;
        thr     = 6'(THRESHOLD);
        #(2.0 * PERIOD_NS + 700.0);
        en = 1'b1;

        repeat (40) @(negedge clk);
        #10;
        if (cal_done !== 1'b1 || {sgn, mag, half} !== EXPECTED_CODE || sat !== 1'b0)
            $fatal(1, "netlist calibrated to sgn %b mag %0d half %b done %b sat %b, expected +4.5 LSB",
                   sgn, mag, half, cal_done, sat);
        $display("netlist calibrated to +4.5 LSB as expected");

        @(posedge clk);
        listening = 1'b1;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (LISTEN_PERIODS) @(posedge clk);
        $dumpall;
        if ({sat, sgn, mag, half, cal_done} !== {1'b0, EXPECTED_CODE, 1'b1})
            $fatal(1, "netlist outputs moved while listening");
        $finish;
    end

endmodule
