`timescale 1ns / 1ps

// Runs the model behind the wake-up sequencer, as the macro wires them, and records each bit that
// the host samples on a rising CLK edge with the first integrator's state at that edge.
`ifndef YARRIN_MODEL_PARAMS
`define YARRIN_MODEL_PARAMS
`endif
module tb_model;
    localparam real PERIOD_NS = 195.3125;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic en = 1'b0;
    wire bias_en, int_reset, valid;
    wire dout, bias_ok;
    real vin = 0.0;
    real v1, v2;

    yarrin_sequencer sequencer (.clk(clk), .en(en), .bias_en(bias_en), .int_reset(int_reset), .valid(valid));
    yarrin_model #(`YARRIN_MODEL_PARAMS) dut (.clk(clk), .bias_en(bias_en), .int_reset(int_reset), .vin(vin),
                                             .dout(dout), .v1(v1), .v2(v2), .bias_ok(bias_ok));

    // CLK starts a quarter period in, as on the transistor bench
    initial begin
        #(PERIOD_NS / 4);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    real dc = 0.0, amplitude = 0.0, hold = 0.0;
    int bin = 0, fft = 1, start = 0, cycles = 0, edge_count = 0;
    int hold_from = 0, hold_cycles = 0, recorded = -1;
    int record_file = 0, states_file = 0, trace_file = 0;
    string record_name, states_name, trace_name;
    bit from_release;

    // input held for each cycle from the rising edge on, so phi1 samples one value
    always @(posedge clk) begin
        if (recorded >= hold_from && recorded < hold_from + hold_cycles) vin = hold;
        else vin = dc + amplitude * $sin(2.0 * PI * bin * edge_count / fft);
        edge_count++;
    end

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0) begin
            $display("tb_model: +cycles=N is required");
            $fatal(1);
        end
        // DC input, and a tone of bin periods in fft cycles, both differential
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%d", bin));
        void'($value$plusargs("fft=%d", fft));

        // first recorded edge, from VALID or from the integrators' release
        void'($value$plusargs("start=%d", start));
        from_release = $test$plusargs("from_release");

        // a DC input of hold in place of the rest, for hold_cycles edges from recorded edge hold_from
        void'($value$plusargs("hold=%f", hold));
        void'($value$plusargs("hold_from=%d", hold_from));
        void'($value$plusargs("hold_cycles=%d", hold_cycles));

        // records: the bit a line; the bit and v1, after v1 one edge before the first; the bit, v1 and v2
        if ($value$plusargs("record=%s", record_name)) record_file = $fopen(record_name, "w");
        if ($value$plusargs("states=%s", states_name)) states_file = $fopen(states_name, "w");
        if ($value$plusargs("trace=%s", trace_name)) trace_file = $fopen(trace_name, "w");

        #500 en = 1'b1;
        if (from_release) @(negedge int_reset);
        else @(posedge valid);
        repeat (start) @(posedge clk);
        #1;
        if (states_file) $fdisplay(states_file, "start %.9e", v1);
        recorded = 0;
        repeat (cycles) begin
            @(posedge clk);
            if (record_file) $fdisplay(record_file, "%0d", dout);
            #1;
            if (states_file) $fdisplay(states_file, "%0d %.9e", dout, v1);
            if (trace_file) $fdisplay(trace_file, "%0d %.9e %.9e", dout, v1, v2);
            recorded++;
        end
        if (record_file) $fclose(record_file);
        if (states_file) $fclose(states_file);
        if (trace_file) $fclose(trace_file);
        $finish;
    end

    initial begin
        #(PERIOD_NS * 1e6);
        $display("tb_model: watchdog");
        $fatal(1);
    end
endmodule
