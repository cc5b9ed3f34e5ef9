`timescale 1ns / 1ps

// Gain control of the programmable-gain stage. The Gray-mapped code on the pins is synchronised
// and accepted once two successive samples agree, and a change then moves the tap switches and
// the Miller control in steps held for STEP_CYCLES clocks each. The new tap is closed a step
// before the old one opens, so the loop is never open, and cc_on is high whenever the x2 or x4
// tap is closed. Code 10 is refused: it raises code_error and changes nothing.
module fda_gain_control #(
    parameter int STEP_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_code,
    output logic [2:0] tap_on,
    output logic       cc_on,
    output logic       code_error,
    output logic       busy
);

  localparam logic [1:0] CODE_X2 = 2'b00;
  localparam logic [1:0] CODE_X4 = 2'b01;
  localparam logic [1:0] CODE_X8 = 2'b11;
  localparam logic [1:0] CODE_REFUSED = 2'b10;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] RAISE = 3'd1;
  localparam logic [2:0] MAKE = 3'd2;
  localparam logic [2:0] BREAK = 3'd3;
  localparam logic [2:0] LOWER = 3'd4;

  localparam int HOLD_BITS = $clog2(STEP_CYCLES + 1);
  localparam logic [HOLD_BITS-1:0] HOLD_LAST = HOLD_BITS'(STEP_CYCLES - 1);

  function automatic logic [2:0] tap_of(input logic [1:0] code);
    case (code)
      CODE_X2: tap_of = 3'b001;
      CODE_X8: tap_of = 3'b100;
      default: tap_of = 3'b010;
    endcase
  endfunction

  // reset asserted at once, released on a clock edge
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // pin synchroniser and agreement of two samples
  logic [1:0] code_meta, code_sync, code_last;
  logic [1:0] request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_meta <= CODE_X4;
      code_sync <= CODE_X4;
      code_last <= CODE_X4;
    end else begin
      code_meta <= gain_code;
      code_sync <= code_meta;
      code_last <= code_sync;
    end

  // An unknown sample never compares equal, so the request and the error flag hold until
  // the pins are known.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request <= CODE_X4;
      code_error <= 1'b0;
    end else if (code_sync == code_last) begin
      if (code_sync == CODE_REFUSED) begin
        code_error <= 1'b1;
      end else begin
        code_error <= 1'b0;
        request <= code_sync;
      end
    end

  // change sequencer
  logic [2:0] step;
  logic [HOLD_BITS-1:0] hold;
  logic [1:0] gain, target;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step <= IDLE;
      hold <= '0;
      gain <= CODE_X4;
      target <= CODE_X4;
      tap_on <= tap_of(CODE_X4);
      cc_on <= 1'b1;
      busy <= 1'b0;
    end else if (step == IDLE) begin
      if (request != gain) begin
        target <= request;
        busy <= 1'b1;
        hold <= HOLD_LAST;
        if (gain == CODE_X8) begin
          step <= RAISE;
          cc_on <= 1'b1;
        end else begin
          step <= MAKE;
          tap_on <= tap_on | tap_of(request);
        end
      end
    end else if (hold != '0) begin
      hold <= hold - 1'b1;
    end else begin
      hold <= HOLD_LAST;
      case (step)
        RAISE: begin
          step <= MAKE;
          tap_on <= tap_on | tap_of(target);
        end
        MAKE: begin
          step <= BREAK;
          tap_on <= tap_of(target);
        end
        BREAK:
          if (target == CODE_X8) begin
            step <= LOWER;
            cc_on <= 1'b0;
          end else begin
            step <= IDLE;
            gain <= target;
            busy <= 1'b0;
          end
        default: begin
          step <= IDLE;
          gain <= target;
          busy <= 1'b0;
        end
      endcase
    end

endmodule
