`timescale 1ns / 1ps

// Self-checking testbench of fda_gain_control with random, skewed and glitching pins
module fda_gain_control_tb;

  localparam int STEP_CYCLES = 4;
  localparam real PERIOD = 50.0;
  localparam int PERIOD_PS = 50000;

  // Bounds in clocks from a pin change. A code is taken within 4.5 clocks (two flops, then two
  // agreeing samples), and the gain can need a change already under way and then its own.
  localparam int ACCEPT_CLOCKS = 5;
  localparam int SETTLE_CLOCKS = ACCEPT_CLOCKS + 2 * (3 * STEP_CYCLES + 1);

  localparam logic [1:0] CODE_X2 = 2'b00;
  localparam logic [1:0] CODE_X4 = 2'b01;
  localparam logic [1:0] CODE_X8 = 2'b11;
  localparam logic [1:0] CODE_REFUSED = 2'b10;

  localparam int PRINT_LIMIT = 20;

  // run size, by count
  int events = 4000;
  int resets = 8;
  int seed = 1729;
  int reset_seed = 2713;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] gain_code = CODE_X4;
  logic [2:0] tap_on;
  logic cc_on, code_error, busy;

  fda_gain_control #(.STEP_CYCLES(STEP_CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // figures
  int failures = 0;
  int cycles = 0;
  int changes = 0;
  int refusals = 0;
  int direct_x2_x8 = 0;
  int code_events = 0;
  int codes_during_change = 0;
  int skewed_changes = 0;
  int short_glitches = 0;
  int long_glitches = 0;
  int resets_done = 0;
  int resets_during_change = 0;
  int cut_changes = 0;

  function automatic logic [2:0] tap_of(input logic [1:0] code);
    case (code)
      CODE_X2: return 3'b001;
      CODE_X8: return 3'b100;
      default: return 3'b010;
    endcase
  endfunction

  function automatic logic [1:0] code_of(input logic [2:0] taps);
    case (taps)
      3'b001: return CODE_X2;
      3'b010: return CODE_X4;
      3'b100: return CODE_X8;
      default: return CODE_REFUSED;
    endcase
  endfunction

  function automatic real later(input real a, input real b);
    return a > b ? a : b;
  endfunction

  task automatic fail(input string rule);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("%0.3f ns: %s (tap_on %b, cc_on %b, busy %b, code_error %b, pins %b)",
               $realtime, rule, tap_on, cc_on, busy, code_error, gain_code);
  endtask

  // pin history
  realtime pins_since = 0.0;

  always @(gain_code) pins_since = $realtime;

  // Pins as the synchroniser sees them, sampled from the third edge after a reset is released.
  // A code on the pins at two successive edges can be taken whether or not it was held between
  // them, because a second glitch may bring it back in time for the second sample.
  logic [1:0] pins_sampled = CODE_X4;
  logic [1:0] taken = CODE_X4;
  realtime taken_at = -1.0e9;
  realtime sampled_twice[4];
  int edges_since_release = 0;
  bit sampler_reset = 1'b1;

  initial foreach (sampled_twice[code]) sampled_twice[code] = -1.0e9;

  always @(negedge rst_n) sampler_reset = 1'b1;

  always @(posedge clk) begin
    if (!rst_n || sampler_reset) begin
      edges_since_release = rst_n ? 1 : 0;
      sampler_reset = 1'b0;
      taken = CODE_X4;
    end else begin
      edges_since_release++;
    end
    if (edges_since_release >= 4 && gain_code == pins_sampled) begin
      sampled_twice[gain_code] = $realtime;
      if (gain_code != CODE_REFUSED) begin
        taken = gain_code;
        taken_at = $realtime;
      end
    end
    pins_sampled = gain_code;
  end

  // reset history
  bit reset_seen = 1'b1;
  realtime released_at = 0.0;

  always @(rst_n) begin
    reset_seen = 1'b1;
    if (rst_n) released_at = $realtime;
  end

  // checker state
  logic [2:0] last_taps;
  logic last_cc, last_busy, last_error;
  int last_move;
  logic [2:0] start_taps, seen_taps;
  int change_length;
  realtime change_start, previous_start;
  bit refusal_armed;

  task automatic restart();
    if (last_busy) cut_changes++;
    last_taps = tap_on;
    last_cc = cc_on;
    last_busy = busy;
    last_error = code_error;
    last_move = cycles - STEP_CYCLES;
    change_start = released_at;
    previous_start = released_at;
    refusal_armed = 1'b0;
  endtask

  task automatic end_change();
    int steps;
    realtime window;
    changes++;
    steps = (start_taps == 3'b100 || tap_on == 3'b100) ? 3 : 2;
    if (tap_on == start_taps) fail("change ended where it started");
    if ((seen_taps & ~(start_taps | tap_on)) != 0) fail("tap outside the change's start and end");
    if (change_length > steps * STEP_CYCLES) fail("change longer than its steps");
    // its code was taken at the earliest as the change before it began
    window = later(released_at, previous_start - ACCEPT_CLOCKS * PERIOD);
    if (sampled_twice[code_of(tap_on)] < window) fail("change ended at a code not taken from the pins");
    if ((start_taps | tap_on) == 3'b101) direct_x2_x8++;
  endtask

  task automatic check_cycle();
    bit tap_moved, cc_moved;
    realtime settled;

    // Icarus misreads $isunknown of a concatenation, so the bits are reduced instead.
    if ((^{tap_on, cc_on, code_error, busy}) === 1'bx) fail("unknown output");
    if (tap_on == 3'b000) fail("no tap on");
    if (tap_on == 3'b111) fail("three taps on");
    if ($countones(tap_on) == 2 && !busy) fail("two taps on outside a change");
    if ((tap_on[0] || tap_on[1]) && !cc_on) fail("cc_on low with the x2 or x4 tap on");
    if (!busy && cc_on != (tap_on != 3'b100)) fail("cc_on does not match the gain");

    // steps
    tap_moved = tap_on != last_taps;
    cc_moved = cc_on != last_cc;
    if (tap_moved || cc_moved) begin
      if (!busy) fail("outputs moved outside a change");
      if (tap_moved && cc_moved) fail("taps and cc_on moved on one edge");
      if (tap_moved && (tap_on & last_taps) == 3'b000) fail("tap broke before the next one made");
      if (cycles - last_move < STEP_CYCLES) fail("step shorter than STEP_CYCLES");
      last_move = cycles;
    end

    // changes
    if (busy && !last_busy) begin
      if (refusal_armed) fail("change started while the pins held the refused code");
      previous_start = change_start;
      change_start = $realtime;
      start_taps = last_taps;
      seen_taps = 3'b000;
      change_length = 0;
    end
    if (busy) begin
      seen_taps |= tap_on;
      change_length++;
    end
    if (!busy && last_busy) end_change();

    // A reset restarts the synchroniser two clocks after its release, as a pin change would.
    settled = $realtime - later(pins_since, released_at + 2 * PERIOD);
    if (settled >= ACCEPT_CLOCKS * PERIOD && code_error != (gain_code == CODE_REFUSED))
      fail("code_error does not follow the pins");
    if (settled >= SETTLE_CLOCKS * PERIOD) begin
      if (busy) fail("still changing after the pins settled");
      else if (tap_on != tap_of(taken)) fail("gain did not reach the last code taken");
    end

    // After two idle samples with 10 held, the last taken code is in place and nothing may start.
    refusal_armed = gain_code == CODE_REFUSED && settled >= (ACCEPT_CLOCKS + 1) * PERIOD
                    && (refusal_armed || (!busy && !last_busy));
    if (code_error && !last_error) begin
      refusals++;
      if (sampled_twice[CODE_REFUSED] < $realtime - ACCEPT_CLOCKS * PERIOD)
        fail("code_error rose with no 10 taken from the pins");
    end
    if (!code_error && last_error && taken_at < $realtime - ACCEPT_CLOCKS * PERIOD)
      fail("code_error fell with no code taken from the pins");

    last_taps = tap_on;
    last_cc = cc_on;
    last_busy = busy;
    last_error = code_error;
  endtask

  // Sampled on the falling edge, half a clock from the outputs' edges.
  always @(negedge clk) begin
    cycles++;
    if (!rst_n || reset_seen) begin
      reset_seen = 1'b0;
      restart();
    end else begin
      check_cycle();
    end
  end

  // stimulus
  function automatic int span(input int value, input int low, input int high);
    return low + int'({1'b0, value[30:0]} % (high - low + 1));
  endfunction

  // the stimulus and the resets draw from streams of their own
  function automatic int draw(input int low, input int high);
    return span($random(seed), low, high);
  endfunction

  function automatic int draw_reset(input int low, input int high);
    return span($random(reset_seed), low, high);
  endfunction

  // Pin edges are kept off the clock edges, where the sampled value would be a race.
  task automatic pause(input int picoseconds);
    longint start, finish;
    start = longint'($realtime * 1000.0);
    finish = start + picoseconds;
    if (finish % (PERIOD_PS / 2) == 0) finish++;
    #((finish - start) / 1000.0);
  endtask

  // Two-pin changes flip one bit first, by a fraction of a clock to six clocks, or both at once.
  task automatic change_code(input logic [1:0] code);
    int first, skew;
    if (code != gain_code) begin
      code_events++;
      if (busy) codes_during_change++;
      if ((code ^ gain_code) == 2'b11 && draw(0, 9) != 0) begin
        skewed_changes++;
        first = draw(0, 1);
        skew = draw(0, 1) ? draw(500, PERIOD_PS - 500) : draw(PERIOD_PS, 6 * PERIOD_PS);
        gain_code[first] = code[first];
        pause(skew);
      end
      gain_code = code;
    end
  endtask

  task automatic glitch(input bit long_pulse);
    int bit_index;
    logic [1:0] code;
    bit_index = draw(0, 1);
    code = gain_code;
    if (long_pulse) long_glitches++;
    else short_glitches++;
    gain_code[bit_index] = ~gain_code[bit_index];
    pause(long_pulse ? draw(PERIOD_PS, 4 * PERIOD_PS) : draw(200, PERIOD_PS - 200));
    gain_code = code;
  endtask

  int events_done = 0;

  initial begin
    int kind;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("events=%d", events));

    pause(3 * PERIOD_PS + 7000);
    rst_n = 1'b1;
    pause(10 * PERIOD_PS);

    repeat (events) begin
      kind = draw(0, 99);
      if (kind < 45) change_code(2'(draw(0, 3)));
      else if (kind < 70) change_code(gain_code ^ 2'b11);
      else if (kind < 90) glitch(1'b0);
      else glitch(1'b1);

      // holds shorter than a change, so codes arrive during one, and longer
      if (draw(0, 1)) pause(draw(PERIOD_PS / 5, 10 * PERIOD_PS));
      else pause(draw(12 * PERIOD_PS, 60 * PERIOD_PS));
      events_done++;
    end

    // a last code, held until the gain has settled on it
    change_code(CODE_X8);
    pause((SETTLE_CLOCKS + 4) * PERIOD_PS);

    $display("failures = %0d", failures);
    $display("changes = %0d", changes);
    $display("refusals = %0d", refusals);
    $display("cycles = %0d", cycles);
    $display("code_events = %0d", code_events);
    $display("codes_during_change = %0d", codes_during_change);
    $display("skewed_changes = %0d", skewed_changes);
    $display("direct_x2_x8 = %0d", direct_x2_x8);
    $display("short_glitches = %0d", short_glitches);
    $display("long_glitches = %0d", long_glitches);
    $display("resets = %0d", resets_done);
    $display("resets_during_change = %0d", resets_during_change);
    $display("cut_changes = %0d", cut_changes);
    $finish;
  end

  // mid-run resets, asserted at any time and half of them during a change
  initial begin
    for (int index = 0; index < resets; index++) begin
      wait (events_done >= (index + 1) * events / (resets + 1));
      if (index % 2 == 0) begin
        @(posedge busy);
        pause(draw_reset(100, 10 * PERIOD_PS));
      end else begin
        pause(draw_reset(100, 3 * PERIOD_PS));
      end
      if (busy) resets_during_change++;
      resets_done++;
      rst_n = 1'b0;
      pause(draw_reset(2000, 3 * PERIOD_PS));
      rst_n = 1'b1;
    end
  end

  // A run that cannot finish is an error, not a count.
  initial begin
    repeat (200 * (events + 100)) @(posedge clk);
    $fatal(1, "the run did not finish within %0d clocks", 200 * (events + 100));
  end

endmodule
