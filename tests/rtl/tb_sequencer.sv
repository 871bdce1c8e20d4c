`timescale 1ns / 1ps

// Wake-up sequencer driving the loop model, with its own checks.
`ifndef YARRIN_MODEL_PARAMS
`define YARRIN_MODEL_PARAMS
`endif
module tb_sequencer;
    // Half of 195.3125 ns, rounded to the 1 ps precision, so that every CLK edge lies on a grid
    // that the pulse phases can keep clear of.
    localparam real HALF_PERIOD = 97.656;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam real STEP = 0.001;
    localparam real CLEARANCE = 0.002;
    localparam int  BIAS_EDGE = 2;
    localparam int  RELEASE_EDGE = 28;
    localparam int  VALID_EDGE = 84;
    localparam int  LOW_PULSES = 24;
    localparam int  WAKE_UP_PULSES = 8;
    localparam int  HIGH_PULSES = 16;
    localparam real WATCHDOG_NS = 5e6;

    // settling window: 32 bits, 20 +- 2 ones for +0.15 V (0.625 +- 1/16)
    localparam int  WINDOW = 32;
    localparam int  ONES_EXPECTED = 20;
    localparam int  ONES_TOLERANCE = 2;
    localparam real STATE_LIMIT = 0.5;

    logic clk = 1'b0;
    logic clk_run = 1'b0;
    logic en;
    wire bias_en, int_reset, valid;
    wire dout, bias_ok;
    real vin = 0.15;
    real v1, v2;
    int checks = 0;
    int failures = 0;
    int unsigned rng = 32'h5EC0_2026;

    yarrin_sequencer sequencer (.clk(clk), .en(en), .bias_en(bias_en), .int_reset(int_reset), .valid(valid));
    yarrin_model #(`YARRIN_MODEL_PARAMS) model (.clk(clk), .bias_en(bias_en), .int_reset(int_reset), .vin(vin),
                                               .dout(dout), .v1(v1), .v2(v2), .bias_ok(bias_ok));

    always #(HALF_PERIOD) if (clk_run) clk = ~clk;

    // checks
    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %t", what, $realtime);
        end
    endfunction

    function automatic void expect_off(string where);
        check(bias_en === 1'b0 && int_reset === 1'b1 && valid === 1'b0,
              $sformatf("%s: bias_en=%b int_reset=%b valid=%b, expected power-down 0 1 0",
                        where, bias_en, int_reset, valid));
    endfunction

    // seeded draws
    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return (real'(rng) + 0.5) / 4294967296.0;
    endfunction

    function automatic real to_ps(real ns);
        return $floor(ns * 1000.0 + 0.5) / 1000.0;
    endfunction

    // distance of a time after a rising edge from the nearest CLK edge
    function automatic real edge_distance(real ns);
        real rest = ns - HALF_PERIOD * $floor(ns / HALF_PERIOD);
        return rest < HALF_PERIOD - rest ? rest : HALF_PERIOD - rest;
    endfunction

    // Pulse widths spread evenly in log between 0.1 and 100 ns, one per stratum in a shuffled
    // order. The phase keeps both EN edges 2 ps clear of every CLK edge, because an EN edge on a
    // CLK edge is a race in zero-delay RTL.
    task automatic draw_pulse(int stratum, int strata, output real phase, output real width);
        width = to_ps(0.1 * 1000.0 ** ((stratum + uniform()) / strata));
        if (width < 0.1) width = 0.1;
        do phase = to_ps(uniform() * PERIOD);
        while (edge_distance(phase) < CLEARANCE || edge_distance(phase + width) < CLEARANCE);
    endtask

    int order[];

    function automatic void shuffle_order(int size);
        order = new[size];
        foreach (order[k]) order[k] = k;
        for (int k = size - 1; k > 0; k--) begin
            int pick = int'($floor(uniform() * (k + 1)));
            int keep = order[k];
            order[k] = order[pick];
            order[pick] = keep;
        end
    endfunction

    // loop settling, from the model
    // We call the loop settled when its bias is up, the integrators have been free for at least
    // 32 bits, those last 32 bits hold 20 +- 2 ones and neither integrator sits at its clip.
    logic [WINDOW-1:0] recent_bits = '0;
    int released_bits = 0;
    bit released = 1'b0;
    bit settled = 1'b0;

    always @(posedge clk) begin
        if (released) begin
            recent_bits = {recent_bits[WINDOW-2:0], dout === 1'b1};
            released_bits++;
        end else begin
            released_bits = 0;
        end
    end

    always @(negedge bias_ok or posedge int_reset) begin
        released = 1'b0;
        settled = 1'b0;
    end

    always @(negedge clk) begin
        int ones, taken;
        taken = released_bits < WINDOW ? released_bits : WINDOW;
        ones = $countones(recent_bits & ~({WINDOW{1'b1}} << taken));
        released = bias_ok === 1'b1 && int_reset === 1'b0;
        settled = released && taken == WINDOW && ones >= ONES_EXPECTED - ONES_TOLERANCE
                  && ones <= ONES_EXPECTED + ONES_TOLERANCE && v1 < STATE_LIMIT && v1 > -STATE_LIMIT
                  && v2 < STATE_LIMIT && v2 > -STATE_LIMIT;
        if (valid === 1'b1)
            check(settled, $sformatf("VALID high with the loop unsettled: %0d ones in the last %0d bits, v1=%.3f v2=%.3f",
                                     ones, taken, v1, v2));
    end

    always @(posedge valid) check(settled, "VALID rose before the loop settled");

    // power-down whenever EN is low
    always @(clk) begin
        #(STEP);
        if (en === 1'b0) expect_off("EN low, CLK edge");
    end

    // Follows one wake-up from EN rising, sampling after every CLK edge against the rising edges
    // counted so far. With stop_edges > 0 it returns after that many rising edges.
    task automatic follow_wake_up(string label, int stop_edges = 0);
        int rising = 0;
        int last = stop_edges > 0 ? stop_edges : VALID_EDGE + 4;
        string bias_miss = "", reset_miss = "", valid_miss = "";

        #(STEP);
        forever begin
            if (bias_miss == "" && bias_en !== (rising >= BIAS_EDGE))
                bias_miss = $sformatf("bias_en=%b after %0d rising edges at %t", bias_en, rising, $realtime);
            if (reset_miss == "" && int_reset !== (rising < RELEASE_EDGE))
                reset_miss = $sformatf("int_reset=%b after %0d rising edges at %t", int_reset, rising, $realtime);
            if (valid_miss == "" && valid !== (rising >= VALID_EDGE))
                valid_miss = $sformatf("valid=%b after %0d rising edges at %t", valid, rising, $realtime);
            if (rising >= last) break;
            @(clk);
            if (clk === 1'b1) rising++;
            #(STEP);
        end

        check(bias_miss == "", {label, ": bias enable, expected from edge 2: ", bias_miss});
        check(reset_miss == "", {label, ": integrator reset, expected until edge 28: ", reset_miss});
        check(valid_miss == "", {label, ": VALID, expected from edge 84: ", valid_miss});
    endtask

    // Both pulses start from STEP after a rising edge.
    task automatic pulse_low(string label, real phase, real width);
        #(phase - STEP) en = 1'b0;
        #(STEP) expect_off({label, ", during the pulse"});
        #(width - STEP) en = 1'b1;
    endtask

    task automatic pulse_high(string label, real phase, real width);
        #(phase - STEP) en = 1'b1;
        #(STEP) expect_off({label, ", during the pulse"});
        #(width - STEP) en = 1'b0;
        #(STEP) expect_off({label, ", after the pulse"});
        repeat (3) begin
            @(posedge clk);
            #(STEP) expect_off({label, ", edges after the pulse"});
        end
    endtask

    // rising edges of a wake-up after which a pulse comes, around its steps
    function automatic int stop_edge(int index);
        case (index)
            0: return 1;
            1: return 2;
            2: return 3;
            3: return 26;
            4: return 27;
            5: return 28;
            6: return 55;
            default: return 83;
        endcase
    endfunction

    task automatic next_edge();
        @(posedge clk);
        #(STEP);
    endtask

    initial begin
        real phase, width;
        string label;

        $timeformat(-9, 3, " ns", 0);

        // unknown start: flops at X, CLK stopped low, then EN from X to 0
        #10 en = 1'b0;
        #(STEP) expect_off("EN from X to 0, CLK stopped");
        #1000 expect_off("EN low from an unknown start, CLK stopped");
        clk_run = 1'b1;
        repeat (8) next_edge();
        expect_off("EN low from an unknown start, CLK running");

        // first wake-up
        #(to_ps(0.37 * PERIOD)) en = 1'b1;
        follow_wake_up("first wake-up");

        // low pulses while converting
        shuffle_order(LOW_PULSES);
        for (int k = 0; k < LOW_PULSES; k++) begin
            draw_pulse(order[k], LOW_PULSES, phase, width);
            repeat (int'($floor(uniform() * 4))) next_edge();
            label = $sformatf("low pulse %0d of %.3f ns at %.3f ns after an edge, converting", k, width, phase);
            pulse_low(label, phase, width);
            follow_wake_up(label);
        end

        // low pulses during the wake-up, each cutting short the one that the last pulse started
        next_edge();
        #(to_ps(0.52 * PERIOD)) en = 1'b0;
        repeat (3) next_edge();
        #(to_ps(0.44 * PERIOD)) en = 1'b1;
        label = "wake-up after EN low with CLK running";
        shuffle_order(WAKE_UP_PULSES);
        foreach (order[k]) begin
            follow_wake_up({label, ", cut short"}, stop_edge(k));
            draw_pulse(order[k], WAKE_UP_PULSES, phase, width);
            label = $sformatf("low pulse of %.3f ns at %.3f ns after edge %0d of a wake-up", width, phase, stop_edge(k));
            pulse_low(label, phase, width);
        end
        follow_wake_up(label);

        // power-down with CLK running, then high pulses
        next_edge();
        #(to_ps(0.61 * PERIOD)) en = 1'b0;
        #(STEP) expect_off("EN low, CLK running");
        shuffle_order(HIGH_PULSES);
        for (int k = 0; k < HIGH_PULSES; k++) begin
            draw_pulse(order[k], HIGH_PULSES, phase, width);
            repeat (1 + int'($floor(uniform() * 3))) next_edge();
            pulse_high($sformatf("high pulse %0d of %.3f ns at %.3f ns after an edge, powered down", k, width, phase),
                       phase, width);
        end
        next_edge();
        #(to_ps(0.23 * PERIOD)) en = 1'b1;
        follow_wake_up("wake-up after the high pulses");

        // EN low with CLK stopped low, EN back before CLK
        @(negedge clk) clk_run = 1'b0;
        #1000 check(valid === 1'b1 && bias_en === 1'b1 && int_reset === 1'b0,
                    "CLK stopped low while converting: outputs must hold");
        en = 1'b0;
        #(STEP) expect_off("EN low, CLK stopped low");
        #5000 expect_off("EN low, CLK stopped low, 5 us on");
        en = 1'b1;
        fork
            follow_wake_up("wake-up after EN low with CLK stopped low");
            begin
                #2000 expect_off("EN back, CLK still stopped low");
                clk_run = 1'b1;
            end
        join

        // EN low with CLK stopped high, EN and CLK back together
        @(posedge clk) clk_run = 1'b0;
        #1000 en = 1'b0;
        #(STEP) expect_off("EN low, CLK stopped high");
        #5000 expect_off("EN low, CLK stopped high, 5 us on");
        en = 1'b1;
        clk_run = 1'b1;
        follow_wake_up("wake-up after EN low with CLK stopped high");

        // EN low with CLK stopped high, CLK back while EN stays low
        @(posedge clk) clk_run = 1'b0;
        #1000 en = 1'b0;
        #(STEP) expect_off("EN low, CLK stopped high again");
        #5000 clk_run = 1'b1;
        repeat (10) next_edge();
        #(to_ps(0.81 * PERIOD)) en = 1'b1;
        follow_wake_up("wake-up after CLK restarted in power-down");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("tb_sequencer: watchdog at %t", $realtime);
        $fatal(1);
    end
endmodule
