`timescale 1ns / 1ps

// Wake-up sequence and the power-down cases around it, against a cycle count of its own.
module tb_sequencer;
    localparam real PERIOD = 195.3125;

    logic clk = 1'b0;
    logic clk_run = 1'b0;
    logic en;
    wire bias_en, int_reset, valid;
    int failures = 0;
    int checks = 0;

    yarrin_sequencer dut (.clk(clk), .en(en), .bias_en(bias_en), .int_reset(int_reset), .valid(valid));

    always #(PERIOD / 2) if (clk_run) clk = ~clk;

    task automatic expect_state(string where, logic bias, logic reset, logic flag);
        checks++;
        if (bias_en !== bias || int_reset !== reset || valid !== flag) begin
            $display("FAIL %s: bias_en=%b int_reset=%b valid=%b, expected %b %b %b at %0t",
                     where, bias_en, int_reset, valid, bias, reset, flag, $time);
            failures++;
        end
    endtask

    // Counts rising edges from now until VALID rises, and checks the reset release on the way.
    task automatic wake(string where);
        int edges = 0;
        int release_edge = -1;
        checks++;
        while (valid !== 1'b1 && edges < 200) begin
            @(posedge clk);
            #1;
            edges++;
            if (release_edge < 0 && int_reset === 1'b0) release_edge = edges;
        end
        if (edges != 84 || release_edge != 28) begin
            $display("FAIL %s: VALID after %0d edges (84 expected), release after %0d (28 expected)",
                     where, edges, release_edge);
            failures++;
        end
    endtask

    initial begin
        // power-up: EN unknown, then held low, clock stopped
        #1 en = 1'b0;
        #10;
        expect_state("power-up", 1'b0, 1'b1, 1'b0);

        // normal wake-up
        clk_run = 1'b1;
        #(PERIOD * 3.3);
        en = 1'b1;
        wake("first wake-up");

        // EN low with CLK stopped before two more edges, then EN and CLK back together
        @(negedge clk);
        clk_run = 1'b0;
        #5 en = 1'b0;
        #1 expect_state("EN low, clock stopped", 1'b0, 1'b1, 1'b0);
        #5000;
        en = 1'b1;
        clk_run = 1'b1;
        #1 expect_state("EN back, clock restarting", 1'b0, 1'b1, 1'b0);
        wake("wake-up after a stopped clock");

        // EN low for 100 ns between edges with CLK running
        @(posedge clk);
        #40 en = 1'b0;
        #1 expect_state("short EN low", 1'b0, 1'b1, 1'b0);
        #99 en = 1'b1;
        wake("wake-up after a 100 ns EN pulse");

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end
endmodule
