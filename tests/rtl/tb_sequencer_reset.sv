`timescale 1ns / 1ps

// Sequencer outputs after EN low from unknown flop states, one copy for each CLK case.
module tb_sequencer_reset;
    localparam real HALF_PERIOD = 97.656;
    localparam int  CASES = 4;
    localparam int  EDGES = 8;
    localparam real WATCHDOG_NS = 1e5;

    logic [CASES-1:0] clk;
    logic [CASES-1:0] en;
    wire [CASES-1:0] bias_en, int_reset, valid;
    bit [2:0] unknown [CASES];
    int samples = 0;
    int done = 0;

    for (genvar index = 0; index < CASES; index++) begin : copy
        yarrin_sequencer dut (.clk(clk[index]), .en(en[index]), .bias_en(bias_en[index]),
                              .int_reset(int_reset[index]), .valid(valid[index]));
    end

    function automatic string case_name(int index);
        case (index)
            0: return "CLK stopped low";
            1: return "CLK stopped high";
            2: return "CLK running, EN unknown for three cycles";
            default: return "CLK running, EN low from the start";
        endcase
    endfunction

    function automatic void sample(int index, string where);
        logic [2:0] outputs = {bias_en[index], int_reset[index], valid[index]};
        samples++;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                $display("FAIL %s, %s: %s is %b at %t", case_name(index), where,
                         bit_index == 2 ? "bias_en" : bit_index == 1 ? "int_reset" : "valid",
                         outputs[bit_index], $realtime);
                unknown[index][bit_index] = 1'b1;
            end
    endfunction

    // Samples while CLK stays stopped, then runs it and samples after every edge and between edges.
    task automatic stopped_then_running(int index, logic level);
        #1 clk[index] = level;
        #9 en[index] = 1'b0;
        #0.001 sample(index, "CLK stopped");
        #1 sample(index, "CLK stopped");
        #100 sample(index, "CLK stopped");
        #5000 sample(index, "CLK stopped");
        repeat (2 * EDGES) begin
            #(HALF_PERIOD / 2) sample(index, "CLK running, between edges");
            #(HALF_PERIOD / 2) clk[index] = ~clk[index];
            #0.001 sample(index, "CLK running, after an edge");
        end
        done++;
    endtask

    task automatic running(int index, real en_low_ns);
        fork
            begin
                #1 clk[index] = 1'b0;
                repeat (2 * (EDGES + 8)) #(HALF_PERIOD) clk[index] = ~clk[index];
            end
            begin
                #(en_low_ns) en[index] = 1'b0;
                #0.001 sample(index, "EN just low");
                repeat (2 * EDGES) begin
                    @(clk[index]);
                    #0.001 sample(index, "after an edge");
                    #(HALF_PERIOD / 2) sample(index, "between edges");
                end
            end
        join
        done++;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        fork
            stopped_then_running(0, 1'b0);
            stopped_then_running(1, 1'b1);
            running(2, 3.37 * 2.0 * HALF_PERIOD);
            running(3, 2.0);
        join
        if (done != CASES) $fatal(1, "tb_sequencer_reset: %0d of %0d cases ran", done, CASES);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count_unknown());
        $finish;
    end

    function automatic int count_unknown();
        int total = 0;
        foreach (unknown[index]) total += $countones(unknown[index]);
        return total;
    endfunction

    initial begin
        #(WATCHDOG_NS);
        $display("tb_sequencer_reset: watchdog at %t", $realtime);
        $fatal(1);
    end
endmodule
