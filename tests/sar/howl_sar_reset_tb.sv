// ----------------------------------------------------------------------------
// howl_sar_reset_tb.sv  Power-up from unknown flops with en tied high
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One power-up
// ----------------------------------------------------------------------------

module howl_sar_power_up #(
    parameter real BIAS_RISE_NS   = 37300.0,
    parameter real CLOCK_START_NS = 0.0,
    parameter bit  CLOCK_HIGH     = 1'b0,
    parameter real OFFSET_LSB     = 0.0,
    parameter bit  LOAD           = 1'b0
) (
    input logic sampling
);

    localparam real PERIOD_NS = 4000.0;

    logic       clk;
    logic       en;
    logic       bias_ok;
    logic       cmp;
    logic [5:0] thr;
    logic       load;
    logic [7:0] code;
    logic       sgn;
    logic [6:0] mag;
    logic       half;
    logic       cal_done;
    logic       sat;
    logic       shunt;

    int samples         = 0;
    int unknown_outputs = 0;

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

    // Nothing here touches the flops inside dut, which start unknown.
    // bias_ok falls from unknown in the nonblocking region of time zero, once
    // every process of the design waits on its edge, as a level held from
    // power-up acts on silicon.
    initial begin
        en   = 1'b1;
        thr  = 6'd8;
        load = LOAD;
        code = 8'b1010_0101;
        clk = CLOCK_HIGH;
        bias_ok <= 1'b0;
        #(BIAS_RISE_NS);
        bias_ok = 1'b1;
    end

    initial begin
        #(CLOCK_START_NS);
        forever #(PERIOD_NS / 2.0) clk = ~clk;
    end

    // comparator, unknown until its first decision
    always @(posedge clk)
        cmp <= #20 (OFFSET_LSB - (sgn ? 1.0 : -1.0) * (real'(mag) + (half ? 0.5 : 0.0))) > 0.0;

    task automatic check;
        logic [11:0] outputs;

        outputs = {shunt, sat, sgn, mag, half, cal_done};
        samples++;
        for (int b = 0; b < 12; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown_outputs++;
    endtask

    // every change of an output is checked as it happens
    always @(shunt or sat or sgn or mag or half or cal_done)
        if (sampling)
            check();

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

module howl_sar_reset_tb;

    localparam real SAMPLE_NS = 50.0;
    localparam real END_NS    = 240000.0;

    logic sampling = 1'b0;

    // bias_ok late on a running clock, clock high at power-up, bias_ok early,
    // bias_ok rising before the clock starts, and a loaded code
    howl_sar_power_up #(.BIAS_RISE_NS(37300.0), .OFFSET_LSB(  23.4)) ramp     (.sampling(sampling));
    howl_sar_power_up #(.BIAS_RISE_NS(51100.0), .OFFSET_LSB( -77.1),
                        .CLOCK_HIGH(1'b1))                           high     (.sampling(sampling));
    howl_sar_power_up #(.BIAS_RISE_NS( 1000.0), .OFFSET_LSB(   0.3)) early    (.sampling(sampling));
    howl_sar_power_up #(.BIAS_RISE_NS(10700.0), .OFFSET_LSB(-126.6),
                        .CLOCK_START_NS(20000.0))                    no_clock (.sampling(sampling));
    howl_sar_power_up #(.BIAS_RISE_NS(23900.0), .OFFSET_LSB(  61.7),
                        .LOAD(1'b1))                                 loaded   (.sampling(sampling));

    initial begin
        #1;
        sampling = 1'b1;
        while ($realtime < END_NS) begin
            ramp.check();
            high.check();
            early.check();
            no_clock.check();
            loaded.check();
            #(SAMPLE_NS);
        end
        sampling = 1'b0;

        $display("samples = %0d",
                 ramp.samples + high.samples + early.samples + no_clock.samples
                 + loaded.samples);
        $display("unknown_outputs = %0d",
                 ramp.unknown_outputs + high.unknown_outputs
                 + early.unknown_outputs + no_clock.unknown_outputs
                 + loaded.unknown_outputs);

        // A copy that never finished with known outputs was not checked
        // through a calibration, so the run stops without a pass.
        if ((ramp.cal_done !== 1'b1 || high.cal_done !== 1'b1
             || early.cal_done !== 1'b1 || no_clock.cal_done !== 1'b1
             || loaded.cal_done !== 1'b1)
            && ramp.unknown_outputs + high.unknown_outputs
               + early.unknown_outputs + no_clock.unknown_outputs
               + loaded.unknown_outputs == 0)
            $fatal(1, "a calibration did not finish by %0.0f ns", END_NS);
        $finish;
    end

endmodule
