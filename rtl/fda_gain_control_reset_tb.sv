`timescale 1ns / 1ps

// Reset test of fda_gain_control, counting outputs that are X or Z after release with unknown pins
module fda_gain_control_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int UNKNOWN_CLOCKS = 16;
  localparam int KNOWN_CLOCKS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] gain_code = 2'bxx;
  logic [2:0] tap_on;
  logic cc_on, code_error, busy;

  fda_gain_control dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int unknown_outputs = 0;
  int samples = 0;
  bit counting = 1'b0;

  // Each bit is compared on its own, because Icarus misreads $isunknown of a concatenation.
  always @(negedge clk)
    if (counting) begin
      logic [5:0] outputs;
      int found;
      outputs = {tap_on, cc_on, code_error, busy};
      found = 0;
      for (int index = 0; index < 6; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
      if (found != 0 && unknown_outputs < 20)
        $display("%0.3f ns: unknown output (tap_on %b, cc_on %b, code_error %b, busy %b, pins %b)",
                 $realtime, tap_on, cc_on, code_error, busy, gain_code);
      unknown_outputs += found;
      samples++;
    end

  // Released on a clock edge and between edges, with the pins unknown, floating or half known,
  // then a known code so that a change runs before the next reset.
  task automatic release_reset(input bit on_edge, input logic [1:0] pins, input logic [1:0] code);
    rst_n = 1'b0;
    gain_code = pins;
    repeat (3) @(posedge clk);
    if (!on_edge) #(0.3 * PERIOD);
    rst_n = 1'b1;
    counting = 1'b1;
    repeat (UNKNOWN_CLOCKS) @(posedge clk);
    #(0.4 * PERIOD) gain_code = code;
    repeat (KNOWN_CLOCKS) @(posedge clk);
    counting = 1'b0;
  endtask

  initial begin
    release_reset(1'b1, 2'bxx, 2'b11);
    release_reset(1'b0, 2'bxx, 2'b00);
    release_reset(1'b1, 2'bzz, 2'b10);
    release_reset(1'b0, 2'b1x, 2'b11);
    release_reset(1'b1, 2'bx0, 2'b00);
    release_reset(1'b0, 2'bz1, 2'b11);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
