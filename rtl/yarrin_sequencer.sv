`timescale 1ns / 1ps

// Wake-up sequencer. EN is synchronised to CLK by two flops that raw EN low clears at once, so the
// synchronised enable drops with EN even when CLK is stopped, and rises two edges after EN returns.
// While it is low the count and the output flags are cleared synchronously, so a restart always
// runs the whole sequence: bias on, integrators held in reset for 26 cycles, then VALID 56 cycles
// after the release. Raw EN low also gates the bias enable and VALID off combinationally.
module yarrin_sequencer #(
    parameter int unsigned RESET_CYCLES  = 26,
    parameter int unsigned SETTLE_CYCLES = 56
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic int_reset,
    output logic valid
);

    localparam int unsigned LAST = RESET_CYCLES + SETTLE_CYCLES;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    logic [1:0] sync;
    logic en_sync;
    logic [WIDTH-1:0] count;
    logic reset_q;
    logic valid_q;

    // enable synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    assign en_sync = sync[1];

    // wake-up count
    always_ff @(posedge clk) begin
        if (!en_sync) begin
            count   <= '0;
            reset_q <= 1'b1;
            valid_q <= 1'b0;
        end else begin
            if (count != WIDTH'(LAST)) count <= count + 1'b1;
            if (count == WIDTH'(RESET_CYCLES - 1)) reset_q <= 1'b0;
            if (count == WIDTH'(LAST - 1)) valid_q <= 1'b1;
        end
    end

    assign bias_en   = en & en_sync;
    assign int_reset = reset_q | ~en_sync;
    assign valid     = en & en_sync & valid_q;

endmodule
