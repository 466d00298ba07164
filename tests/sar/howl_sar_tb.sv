// ----------------------------------------------------------------------------
// howl_sar_tb.sv  Self-checking bench of the calibration search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module howl_sar_tb;

    localparam real PERIOD_NS   = 4000.0;
    localparam real DECIDE_NS   = 20.0;
    localparam int  EDGE_LIMIT  = 40;
    localparam int  QUIET_EDGES = 4;
    localparam int  SHOWN       = 12;

    // falling edges from the reset release to cal_done: synchroniser, wait,
    // sign, six binary trials, the votes of the correction and of the finish
    localparam int  TRIAL_BITS  = 6;
    localparam int  VOTES       = 3;
    localparam int  DONE_EDGES  = 2 + 8 + 1 + TRIAL_BITS + 2 * VOTES;
    localparam int  DECISIONS   = 1 + TRIAL_BITS + 2 * VOTES;

    // synchroniser, then the done state with the loaded code
    localparam int  LOAD_EDGES  = 2 + 1;

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp;
    logic [5:0] thr;
    logic       load = 1'b0;
    logic [7:0] code = 8'd0;
    logic       rf_open = 1'b0;
    logic       sgn;
    logic [6:0] mag;
    logic       half;
    logic       cal_done;
    logic       sat;
    logic       shunt;

    howl_sar dut (
        .clk      (clk),
        .en       (en),
        .bias_ok  (bias_ok),
        .cmp      (cmp),
        .thr      (thr),
        .load     (load),
        .code     (code),
        .rf_open  (rf_open),
        .sgn      (sgn),
        .mag      (mag),
        .half     (half),
        .cal_done (cal_done),
        .sat      (sat),
        .shunt    (shunt)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------

    // offset of the analog path in LSB, before the trim
    real offset_lsb = 0.0;

    function automatic real correction(input logic s, input logic [6:0] m, input logic h);
        correction = (s ? 1.0 : -1.0) * (real'(m) + (h ? 0.5 : 0.0));
    endfunction

    // Decisions of a search are numbered from the sign decision, and a
    // decision whose bit is set in flips comes out inverted, as noise would
    // make it. The number is taken from the state that reads the decision.
    localparam logic [DECISIONS-1:0] ONE = 1;

    logic [DECISIONS-1:0] flips = '0;

    function automatic int decision_index;
        case (dut.state)
            dut.SIGN:    return 0;
            dut.TRIAL:   return 1 + 6 - int'(dut.bit_index);
            dut.CORRECT: return 1 + TRIAL_BITS + int'(dut.vote);
            dut.FINISH:  return 1 + TRIAL_BITS + VOTES + int'(dut.vote);
            default:     return -1;
        endcase
    endfunction

    int decided;

    always @(posedge clk) begin
        decided = decision_index();
        cmp <= #(DECIDE_NS) ((offset_lsb - correction(sgn, mag, half)) > 0.0)
                            ^ (decided >= 0 && flips[decided]);
    end

    // ------------------------------------------------------------------------
    // Reference model of the search
    // ------------------------------------------------------------------------

    // Codes are packed as {sgn, mag, half}, in the order the comparator sees
    // them: zero, the six trials, the code with bit 0 set, the corrected
    // code, the finished code. A code equal to the one before it is not
    // listed again.
    logic [8:0] expected_codes [0:9];
    int         expected_count;
    real        expected_correction;
    logic       expected_sat;

    task automatic expect_code(input logic [8:0] code);
        if (expected_count == 0 || expected_codes[expected_count - 1] !== code) begin
            expected_codes[expected_count] = code;
            expected_count++;
        end
    endtask

    // majority of VOTES decisions at one magnitude, from decision index on
    function automatic bit voted_up(input real x, input logic s, input int level,
                                    input int index);
        int agreed;
        agreed = 0;
        for (int v = 0; v < VOTES; v++)
            if ((((x - (s ? 1.0 : -1.0) * level) > 0.0) ^ flips[index + v]) == s)
                agreed++;
        voted_up = agreed > VOTES / 2;
    endfunction

    task automatic reference(input real x, input int threshold);
        logic s;
        int   kept;
        int   trial;
        int   level;
        bit   up;
        int   code_signed;
        int   total;
        int   magnitude;

        s              = (x > 0.0) ^ flips[0];
        kept           = 0;
        expected_count = 0;
        expect_code(9'd0);
        for (int b = 6; b > 6 - TRIAL_BITS; b--) begin
            trial = kept | (1 << b);
            expect_code({s, 7'(trial), 1'b0});
            if ((((x - (s ? 1.0 : -1.0) * trial) > 0.0) ^ flips[7 - b]) == s)
                kept = trial;
        end

        // one LSB either way from the code with bit 0 set
        level = kept | 1;
        expect_code({s, 7'(level), 1'b0});
        if (voted_up(x, s, level, 1 + TRIAL_BITS))
            level = level == 127 ? 127 : level + 1;
        else
            level = level - 1;
        expect_code({s, 7'(level), 1'b0});

        up          = voted_up(x, s, level, 1 + TRIAL_BITS + VOTES);
        code_signed = s ? level : -level;
        total       = 2 * code_signed + (s == up ? 1 : -1) + 2 * threshold;
        magnitude   = ((total < 0 ? -total : total) - 1) / 2;

        // flagged when the threshold is shortened or the search hit full scale
        expected_sat = magnitude > 127 || (up && level == 127);
        if (magnitude > 127)
            magnitude = 127;
        expect_code({total > 0, 7'(magnitude), 1'b1});
        expected_correction = (total > 0 ? 1.0 : -1.0) * (magnitude + 0.5);
    endtask

    // ------------------------------------------------------------------------
    // Code trace and reset monitor
    // ------------------------------------------------------------------------

    logic [8:0] seen_codes [0:15];
    int         seen_count;
    bit         tracing = 1'b0;
    bit         reset_leak;

    always @(posedge clk) begin
        if (tracing && (seen_count == 0 || seen_codes[seen_count - 1] !== {sgn, mag, half})) begin
            if (seen_count < 16)
                seen_codes[seen_count] = {sgn, mag, half};
            seen_count++;
        end
    end

    // The flops must see no clock once cal_done is set, because the listening
    // power assumes it. The gated clock is probed inside the design.
    int gated_edges;

    always @(posedge dut.gclk)
        if (cal_done === 1'b1)
            gated_edges++;

    // the input shunt follows cal_done and the mode pin at every moment
    bit shunt_wrong;

    always @(clk or cal_done or rf_open or shunt) begin
        #1;
        if (shunt !== (~cal_done & ~rf_open))
            shunt_wrong = 1'b1;
    end

    // outputs must sit at zero correction whenever en or bias_ok is low
    always @(clk) begin
        if ((en !== 1'b1 || bias_ok !== 1'b1) && {sat, sgn, mag, half, cal_done} !== 11'd0)
            reset_leak = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Counts and reporting
    // ------------------------------------------------------------------------

    int cases    = 0;
    int failures = 0;
    int messages = 0;
    bit case_failed;

    task automatic fail(input string what);
        case_failed = 1'b1;
        messages++;
        if (messages <= SHOWN)
            $display("FAIL %s", what);
    endtask

    // every third case runs with rf_in kept open during the search
    task automatic start_case;
        case_failed = 1'b0;
        shunt_wrong = 1'b0;
        rf_open     = cases % 3 == 1;
    endtask

    task automatic end_case;
        if (shunt_wrong)
            fail($sformatf("case %0d: shunt differs from ~cal_done & ~rf_open", cases));
        cases++;
        if (case_failed)
            failures++;
    endtask

    function automatic string describe(input real x, input int threshold);
        describe = $sformatf("offset %0.3f LSB thr %0d", x, threshold);
    endfunction

    // ------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------

    real measured_correction;

    // Releases the reset by raising en (or bias_ok when late_bias is set)
    // low_ns after the call and checks the search against the model. The
    // caller leaves the other enable as it wants it.
    task automatic calibrate(input real x, input int threshold, input real low_ns,
                             input bit late_bias, output bit ok);
        int          edges;
        logic [10:0] held;
        bit          early_flag;
        string       label;

        ok    = 1'b1;
        label = describe(x, threshold);
        if (late_bias) begin
            en      = 1'b1;
            bias_ok = 1'b0;
        end else begin
            en = 1'b0;
        end
        offset_lsb = x;
        thr        = 6'(threshold);
        reset_leak = 1'b0;
        reference(x, threshold);

        #(low_ns);
        if (reset_leak) begin
            fail({label, ": outputs left zero correction while held in reset"});
            ok = 1'b0;
        end

        // release
        seen_count = 0;
        tracing    = 1'b1;
        if (late_bias)
            bias_ok = 1'b1;
        else
            en = 1'b1;

        edges      = 0;
        early_flag = 1'b0;
        while (edges < EDGE_LIMIT) begin
            @(negedge clk);
            edges++;
            #1;
            if (cal_done === 1'b1)
                break;
            if (sat !== 1'b0)
                early_flag = 1'b1;
        end
        if (early_flag) begin
            fail({label, ": sat not low before cal_done"});
            ok = 1'b0;
        end
        if (cal_done !== 1'b1) begin
            fail({label, ": cal_done never rose"});
            tracing = 1'b0;
            ok      = 1'b0;
            return;
        end
        if (edges != DONE_EDGES) begin
            fail($sformatf("%s: cal_done after %0d falling edges, not %0d", label, edges, DONE_EDGES));
            ok = 1'b0;
        end

        // quiet after cal_done, with the comparator still deciding
        held        = {sat, sgn, mag, half, cal_done};
        offset_lsb  = -x;
        gated_edges = 0;
        repeat (QUIET_EDGES) @(negedge clk);
        #1;
        tracing = 1'b0;
        if ({sat, sgn, mag, half, cal_done} !== held) begin
            fail({label, ": outputs moved after cal_done"});
            ok = 1'b0;
        end
        if (gated_edges != 0) begin
            fail($sformatf("%s: %0d clock edges reached the flops after cal_done", label, gated_edges));
            ok = 1'b0;
        end

        measured_correction = correction(held[9], held[8:2], held[1]);
        if (held[10] !== expected_sat) begin
            fail($sformatf("%s: sat %b, model %b", label, held[10], expected_sat));
            ok = 1'b0;
        end
        if (held[1] !== 1'b1 || measured_correction != expected_correction) begin
            fail($sformatf("%s: correction %0.1f LSB, model %0.1f LSB",
                           label, measured_correction, expected_correction));
            ok = 1'b0;
        end

        if (seen_count != expected_count) begin
            fail($sformatf("%s: %0d codes seen by the comparator, model %0d",
                           label, seen_count, expected_count));
            ok = 1'b0;
        end else begin
            for (int step = 0; step < expected_count; step++) begin
                if (seen_codes[step] !== expected_codes[step]) begin
                    fail($sformatf("%s: code %0d is %b, model %b",
                                   label, step, seen_codes[step], expected_codes[step]));
                    ok = 1'b0;
                    break;
                end
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Case kinds
    // ------------------------------------------------------------------------

    // Start the release at a phase of the bit clock, away from its edges.
    task automatic align(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
    endtask

    task automatic grid_case(input real x, input int threshold, input real phase_ns);
        bit ok;

        start_case;
        align(phase_ns);
        calibrate(x, threshold, PERIOD_NS, 1'b0, ok);

        // residual inside half an LSB wherever the code has not saturated
        if (ok && x > -128.0 && x <= 128.0 && expected_codes[expected_count - 1][7:1] != 7'd127) begin
            if (x - (measured_correction - threshold) > 0.5 || x - (measured_correction - threshold) <= -0.5)
                fail($sformatf("%s: residual %0.3f LSB", describe(x, threshold),
                               x - (measured_correction - threshold)));
        end
        end_case;
    endtask

    // Known answers, written out so that the model is checked too.
    task automatic known_case(input real x, input int threshold, input real answer,
                              input logic flag);
        bit ok;

        start_case;
        align(1300.0);
        calibrate(x, threshold, PERIOD_NS, 1'b0, ok);
        if (ok && measured_correction != answer)
            fail($sformatf("%s: correction %0.1f LSB, expected %0.1f LSB",
                           describe(x, threshold), measured_correction, answer));
        if (ok && sat !== flag)
            fail($sformatf("%s: sat %b, expected %b", describe(x, threshold), sat, flag));
        end_case;
    endtask

    // Drops en (or bias_ok) after a number of falling edges of a first
    // calibration, checks the outputs return to zero correction at once, then
    // calibrates again at another offset.
    task automatic dropped_case(input real first, input real second, input int threshold,
                                input int drop_edges, input real drop_ns, input real low_ns,
                                input bit drop_bias);
        bit    ok;
        string label;

        label = $sformatf("%s, dropped after %0d edges", describe(second, threshold), drop_edges);
        start_case;
        align(700.0);
        en         = 1'b0;
        bias_ok    = 1'b1;
        offset_lsb = first;
        thr        = 6'(threshold);
        #(PERIOD_NS);
        en = 1'b1;
        repeat (drop_edges) @(negedge clk);
        #(drop_ns);

        if (drop_bias)
            bias_ok = 1'b0;
        else
            en = 1'b0;
        #1;
        if ({sat, sgn, mag, half, cal_done} !== 11'd0)
            fail({label, ": outputs not reset when the enable fell"});

        if (drop_bias) begin
            calibrate(second, threshold, low_ns, 1'b1, ok);
        end else begin
            bias_ok = 1'b1;
            calibrate(second, threshold, low_ns, 1'b0, ok);
        end
        end_case;
    endtask

    // en high and bias_ok low for a long time, then bias_ok rises.
    task automatic late_bias_case(input real x, input int threshold, input real low_ns);
        bit ok;

        start_case;
        align(300.0);
        calibrate(x, threshold, low_ns, 1'b1, ok);
        end_case;
    endtask

    // ------------------------------------------------------------------------
    // Loaded code
    // ------------------------------------------------------------------------

    // Releases the reset with load high and the code given, and checks that
    // the done state holds that code with the half cell on after the
    // synchroniser, whatever the comparator and thr say. sat follows a
    // magnitude of 127. The trace must hold zero and the loaded code only.
    task automatic load_case(input logic [7:0] loaded, input int threshold, input real x,
                             input real phase_ns, input bit late_bias);
        int          edges;
        logic [10:0] held;
        logic [10:0] expected;
        bit          early_flag;
        string       label;

        label = $sformatf("loaded %b_%07b thr %0d offset %0.3f LSB%s", loaded[7], loaded[6:0],
                          threshold, x, late_bias ? ", bias_ok late" : "");
        start_case;
        align(phase_ns);
        if (late_bias) begin
            en      = 1'b1;
            bias_ok = 1'b0;
        end else begin
            en      = 1'b0;
            bias_ok = 1'b1;
        end
        offset_lsb = x;
        thr        = 6'(threshold);
        load       = 1'b1;
        code       = loaded;
        reset_leak = 1'b0;
        #(PERIOD_NS);
        if (reset_leak)
            fail({label, ": outputs left zero correction while held in reset"});

        seen_count = 0;
        tracing    = 1'b1;
        if (late_bias)
            bias_ok = 1'b1;
        else
            en = 1'b1;

        edges      = 0;
        early_flag = 1'b0;
        while (edges < EDGE_LIMIT) begin
            @(negedge clk);
            edges++;
            #1;
            if (cal_done === 1'b1)
                break;
            if ({sat, sgn, mag, half} !== 10'd0)
                early_flag = 1'b1;
        end
        if (early_flag)
            fail({label, ": outputs left zero correction before cal_done"});
        if (cal_done !== 1'b1) begin
            fail({label, ": cal_done never rose"});
        end else begin
            if (edges != LOAD_EDGES)
                fail($sformatf("%s: cal_done after %0d falling edges, not %0d", label, edges, LOAD_EDGES));

            // quiet after cal_done, with the comparator and the code pins moving
            expected    = {&loaded[6:0], loaded, 1'b1, 1'b1};
            held        = {sat, sgn, mag, half, cal_done};
            offset_lsb  = -x;
            code        = ~loaded;
            load        = 1'b0;
            gated_edges = 0;
            repeat (QUIET_EDGES) @(negedge clk);
            #1;
            if (held !== expected)
                fail($sformatf("%s: done with sat %b code %b_%07b half %b, expected sat %b",
                               label, held[10], held[9], held[8:2], held[1], expected[10]));
            if ({sat, sgn, mag, half, cal_done} !== held)
                fail({label, ": outputs moved after cal_done"});
            if (gated_edges != 0)
                fail($sformatf("%s: %0d clock edges reached the flops after cal_done",
                               label, gated_edges));
            if (seen_count != 2 || seen_codes[0] !== 9'd0 || seen_codes[1] !== {loaded, 1'b1})
                fail($sformatf("%s: %0d codes seen by the comparator, expected zero, then the loaded code",
                               label, seen_count));
        end
        tracing = 1'b0;
        load    = 1'b0;
        code    = 8'd0;
        end_case;
    endtask

    // load low at the first step after the synchroniser, where it is read,
    // and raised later in the wait: the search runs as usual
    task automatic late_load_case(input real x, input int threshold, input int raise_edges);
        bit ok;

        start_case;
        align(900.0);
        fork
            calibrate(x, threshold, PERIOD_NS, 1'b0, ok);
            begin
                @(posedge en);
                repeat (raise_edges) @(negedge clk);
                #200;
                load = 1'b1;
                code = 8'b1111_1111;
            end
        join
        load = 1'b0;
        code = 8'd0;
        end_case;
    endtask

    // Decisions inverted as given. One inverted vote of three must leave the
    // correction as it is without any, and the search must follow the model
    // whatever is inverted.
    task automatic vote_case(input real x, input int threshold,
                             input logic [DECISIONS-1:0] inverted, input bit outvoted);
        bit  ok;
        real clean;

        start_case;
        align(1100.0);
        flips = '0;
        calibrate(x, threshold, PERIOD_NS, 1'b0, ok);
        clean = measured_correction;
        flips = inverted;
        calibrate(x, threshold, PERIOD_NS, 1'b0, ok);
        if (ok && outvoted && measured_correction != clean)
            fail($sformatf("%s, decisions %b inverted: correction %0.1f LSB, %0.1f LSB without",
                           describe(x, threshold), inverted, measured_correction, clean));
        flips = '0;
        end_case;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int  thresholds [0:2] = '{0, 8, 63};
    real x;
    int  index;

    initial begin
        en      = 1'b0;
        bias_ok = 1'b1;
        thr     = 6'd0;
        #(3.0 * PERIOD_NS);

        // grid over the span and 4 LSB beyond, in eighths of an LSB
        index = 0;
        for (int t = 0; t < 3; t++) begin
            for (int step = -1056; step <= 1056; step++) begin
                x = step / 8.0;
                grid_case(x, thresholds[t], 100.0 + 37.0 * (index % 100));
                index++;
            end
        end

        // design-review R2
        known_case(-3.25, 8,  4.5, 1'b0);
        known_case(-3.0,  8,  4.5, 1'b0);
        known_case(-0.25, 0, -0.5, 1'b0);
        known_case( 0.0,  0, -0.5, 1'b0);
        known_case( 0.25, 0,  0.5, 1'b0);

        // saturation at both ends
        known_case( 200.0,  0,  127.5, 1'b1);
        known_case( 200.0,  8,  127.5, 1'b1);
        known_case( 200.0, 63,  127.5, 1'b1);
        known_case( 127.5,  0,  127.5, 1'b1);
        known_case( 120.25, 8,  127.5, 1'b1);
        known_case( 100.0, 63,  127.5, 1'b1);
        known_case(-200.0,  0, -127.5, 1'b1);
        known_case(-200.0,  8, -119.5, 1'b1);
        known_case(-200.0, 63,  -64.5, 1'b1);
        known_case(-127.5,  0, -127.5, 1'b1);

        // Searched codes 120 to 127 with thr 8. On the positive side the
        // finish clips at 127 and the threshold is shortened, and on the
        // negative side only the full-scale search is flagged.
        for (int c = 120; c <= 127; c++) begin
            known_case( c + 0.5,   8,  127.5,      1'b1);
            known_case( c + 0.875, 8,  127.5,      1'b1);
            known_case(-c - 0.5,   8, -(c - 7.5), c == 127);
        end

        // full finish magnitude without clipping, and a search at full scale
        known_case( 119.5,  8,  127.5, 1'b0);
        known_case(-119.5,  8, -111.5, 1'b0);
        known_case( 127.5,  8,  127.5, 1'b1);
        known_case( 126.5,  0,  126.5, 1'b0);
        known_case(-126.5,  0, -126.5, 1'b0);
        known_case(-127.25, 0, -127.5, 1'b1);
        known_case(  64.5, 63,  127.5, 1'b0);
        known_case(  65.5, 63,  127.5, 1'b1);

        // threshold arithmetic at small offsets
        known_case(  2.5,  8,  10.5, 1'b0);
        known_case( -2.5,  8,   5.5, 1'b0);
        known_case(-70.5, 63,  -7.5, 1'b0);
        known_case(-64.0, 63,  -1.5, 1'b0);

        // en or bias_ok dropped at every step, short and long
        for (int edges = 1; edges <= DONE_EDGES + 2; edges++) begin
            dropped_case( 37.3, -52.6,  8, edges,  700.0,  100.0, 1'b0);
            dropped_case(-90.1,  11.4,  0, edges, 2600.0, 9000.0, 1'b0);
            dropped_case(  5.6, -5.9,  63, edges, 1500.0, 3100.0, 1'b1);
        end

        // bias_ok rising late with en high
        late_bias_case( 45.2,  8,  37000.0);
        late_bias_case(-45.2,  8,  61300.0);
        late_bias_case(  0.6,  0, 100900.0);
        late_bias_case(-126.8, 63, 81900.0);

        // every loaded code, thr and offset ignored
        for (int c = 0; c < 256; c++)
            load_case(8'(c), (c * 7) % 64, (c % 2 ? 1.0 : -1.0) * (c % 131), 100.0 + 29.0 * (c % 120), 1'b0);

        // loaded code with bias_ok late, and after a dropped calibration
        load_case(8'b1000_0111, 8,  -3.0, 1700.0, 1'b1);
        load_case(8'b0111_1111, 0, 200.0, 2300.0, 1'b1);
        for (int edges = 1; edges <= DONE_EDGES + 2; edges += 3) begin
            dropped_case(37.3, -52.6, 8, edges, 700.0, 100.0, 1'b0);
            load_case(8'b1001_0110, 8, 40.0, 500.0 + 100.0 * edges, 1'b0);
        end

        // Votes. Decisions are numbered sign 0, bits 6 to 1 as 1 to 6, the
        // correction as 7 to 9 and the half step as 10 to 12. One vote of
        // three inverted is outvoted, two are not, and a single decision is
        // followed.
        for (int v = 0; v < VOTES; v++) begin
            vote_case( 10.3,  0, ONE << (7 + v), 1'b1);
            vote_case(-10.3,  8, ONE << (10 + v), 1'b1);
            vote_case( 0.75,  0, ONE << (10 + v), 1'b1);
            vote_case(-1.6,   6, ONE << (7 + v), 1'b1);
        end
        vote_case( 10.3,  0, 13'b0_0001_1000_0000, 1'b0);
        vote_case( 10.3,  0, 13'b0_1100_0000_0000, 1'b0);
        vote_case(-33.1,  8, 13'b0_0000_0000_1000, 1'b0);
        vote_case(  0.2,  0, 13'b0_0000_0000_0001, 1'b0);
        vote_case( 77.7, 63, 13'b1_1111_1111_1111, 1'b0);
        vote_case( -4.4,  6, 13'b1_0101_0101_0101, 1'b0);

        // A bit dropped by one wrong decision, as an unsettled detector
        // differential drops it, is taken back by the correction.
        vote_case( 10.3,  0, ONE << 6, 1'b1);
        vote_case(-40.6,  0, ONE << 4, 1'b1);
        vote_case( 96.2,  8, ONE << 2, 1'b1);

        // load raised after its first step leaves the search as it is
        late_load_case( 17.4,  8, 3);
        late_load_case(-63.2,  0, 4);
        late_load_case(  2.9, 63, 10);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung search stops the run without figures
    initial begin
        #(2.0e9);
        $fatal(1, "time limit reached after %0d cases", cases);
    end

endmodule
