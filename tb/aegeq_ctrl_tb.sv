// Self-checking testbench of the preset sequencer and its hold.
`timescale 1ps / 1ps

module aegeq_ctrl_tb;

  localparam int PRESET_CYCLES = 5;
  localparam int PERIOD = 2000;  // 500 MHz
  localparam int LATENCY = 3;  // rising edges from a hold change to freeze

  logic clk = 1'b0;
  logic rst_n;  // unknown until the power-up reset arrives
  logic hold;  // unknown until the power-up reset arrives
  logic en1, en2, freeze, adapt;
  int failures = 0;
  int unknowns = 0;
  int checks = 0;

  aegeq_ctrl #(.PRESET_CYCLES(PRESET_CYCLES)) dut (.clk, .rst_n, .hold, .en1, .en2, .freeze, .adapt);

  always #(PERIOD / 2) clk = ~clk;

  // EXPECTED OUTPUTS
  // edges: rising edges since rst_n rose; seen: hold at each of the last LATENCY edges, newest first.
  int edges = 0;
  logic [LATENCY-1:0] seen = '0;
  logic armed = 1'b0;  // set once the power-up reset has arrived
  logic want_en1, want_en2, want_freeze, want_adapt;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      edges = 0;
      seen = '0;
    end else begin
      edges++;
      seen = {seen[LATENCY-2:0], hold};
    end
  end

  assign want_en1 = edges <= PRESET_CYCLES;
  assign want_en2 = edges <= PRESET_CYCLES + 1;
  assign want_freeze = seen[LATENCY-1];
  assign want_adapt = !want_en1 && !want_en2 && !want_freeze;

  task automatic check(input string what);
    checks++;
    if ((^{en1, en2, freeze, adapt}) === 1'bx) begin
      unknowns++;
      $display("unknown output %s: en1=%b en2=%b freeze=%b adapt=%b at %0t", what, en1, en2, freeze,
               adapt, $time);
    end else if ({en1, en2, freeze, adapt} !== {want_en1, want_en2, want_freeze, want_adapt}) begin
      failures++;
      $display("fail %s: en1 en2 freeze adapt = %b %b %b %b, want %b %b %b %b at %0t", what, en1, en2,
               freeze, adapt, want_en1, want_en2, want_freeze, want_adapt, $time);
    end
  endtask

  // Checked on every clock once armed; reset_for also checks at once when a reset arrives.
  always @(posedge clk) begin
    #1;
    if (armed) check($sformatf("edge %0d after reset", edges));
  end

  // STATES
  // The state the sequence is in, for the record of where hold changed.
  typedef enum int {RESET, PRESET, BETWEEN, ADAPTING, HELD} state_t;

  function automatic state_t state_now();
    if (rst_n !== 1'b1) return RESET;
    if (en1) return PRESET;
    if (en2) return BETWEEN;
    if (freeze) return HELD;
    return ADAPTING;
  endfunction

  localparam int STATES = 5;
  int rises[STATES];  // two-state, so they start at 0
  int falls[STATES];
  int mid_resets[STATES];

  function automatic string name_of(input int s);
    case (s)
      RESET: return "reset";
      PRESET: return "the preset";
      BETWEEN: return "between the releases";
      ADAPTING: return "adapting";
      default: return "held";
    endcase
  endfunction

  int across_reset = 0;  // hold high both before a reset and after its release

  // SYNCHRONISER LATENCY
  // Rising edges from each hold change made out of reset to the matching change of freeze.
  int clk_edges = 0;
  int pending[$];  // clk_edges at each hold change that freeze has not followed yet
  int latency, latency_min = 1000, latency_max = -1;

  always @(posedge clk) clk_edges++;

  always @(hold) if (rst_n === 1'b1 && armed) pending.push_back(clk_edges);

  always @(freeze) begin
    if (rst_n === 1'b1 && pending.size() > 0) begin
      latency = clk_edges - pending.pop_front();
      latency_min = latency < latency_min ? latency : latency_min;
      latency_max = latency > latency_max ? latency : latency_max;
    end
  end

  always @(negedge rst_n) pending.delete();

  // STIMULUS
  // Inputs change at an offset after a rising edge that drifts over the period, as an asynchronous
  // pin would; the offset stays 100 ps clear of either clock edge so the model is unambiguous.
  int offset = 137;

  task automatic next_offset();
    offset = 100 + (offset + 613) % (PERIOD / 2 - 200);
    if (offset % 2) offset += PERIOD / 2;  // every other change in the clock's low half
  endtask

  task automatic after_edges(input int n);
    repeat (n) @(posedge clk);
    next_offset();
    #(offset);
  endtask

  task automatic set_hold(input logic value);
    state_t now = state_now();
    if (value && !hold) rises[now]++;
    if (!value && hold) falls[now]++;
    hold = value;
  endtask

  // Reset for n clocks from an offset after the next edge, the asynchronous clear checked at once;
  // hold_mid >= 0 sets hold one clock into the reset.
  task automatic reset_for(input int n, input int hold_mid = -1);
    logic held;
    after_edges(1);
    mid_resets[state_now()]++;
    held = hold;
    rst_n = 1'b0;
    #1;
    check("asynchronous reset");
    if (hold_mid >= 0) begin
      after_edges(1);
      set_hold(hold_mid[0]);
      n--;
    end
    after_edges(n);
    if (held === 1'b1 && hold === 1'b1) across_reset++;
    rst_n = 1'b1;
  endtask

  // Waits until the sequence has adapted for a few clocks.
  task automatic run_out();
    after_edges(PRESET_CYCLES + 2 + LATENCY + 3);
  endtask

  initial begin
    // POWER-UP: both inputs unknown until the reset arrives, which must clear every output
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    armed = 1'b1;
    check("power-up reset");
    // hold rises and falls in reset, then rises again and is held through the release
    after_edges(1);
    hold = 1'b0;
    after_edges(1);
    set_hold(1'b1);
    after_edges(1);
    set_hold(1'b0);
    after_edges(1);
    set_hold(1'b1);
    after_edges(1);
    rst_n = 1'b1;
    // still held between the releases: adapt stays low; released while held after the preset
    after_edges(PRESET_CYCLES + 4);
    set_hold(1'b0);
    after_edges(LATENCY + 3);

    // WHILE ADAPTING: a long hold, then a pulse of one clock
    set_hold(1'b1);
    after_edges(LATENCY + 4);
    set_hold(1'b0);
    after_edges(LATENCY + 3);
    set_hold(1'b1);
    after_edges(1);
    set_hold(1'b0);
    after_edges(LATENCY + 3);

    // RESET WHILE ADAPTING, hold low
    reset_for(2);
    // DURING THE PRESET: hold rises and falls inside it
    after_edges(1);
    set_hold(1'b1);
    after_edges(2);
    set_hold(1'b0);
    run_out();

    // hold rises during the preset and falls between the two releases
    reset_for(1);
    after_edges(2);
    set_hold(1'b1);
    after_edges(PRESET_CYCLES - 1);  // just past the (PRESET_CYCLES + 1)th edge: en1 low, en2 high
    set_hold(1'b0);
    run_out();

    // hold rises between the two releases and falls while held
    reset_for(3);
    after_edges(PRESET_CYCLES + 1);
    set_hold(1'b1);
    after_edges(LATENCY + 3);
    set_hold(1'b0);
    run_out();

    // RESET IN THE MIDDLE OF THE PRESET, then between the releases, both with hold low
    reset_for(1);
    after_edges(PRESET_CYCLES / 2);
    reset_for(1);
    after_edges(PRESET_CYCLES);  // with reset_for's own clock, just past the en1 release
    reset_for(2);
    run_out();

    // HOLD ACROSS A RESET: held while adapting, reset, released after the new preset
    set_hold(1'b1);
    after_edges(LATENCY + 2);
    reset_for(2);
    after_edges(PRESET_CYCLES + 4);
    set_hold(1'b0);
    run_out();
    // held while adapting and released during the reset
    set_hold(1'b1);
    after_edges(LATENCY + 2);
    reset_for(3, 0);
    run_out();
    // held during the preset, reset there, released after the new preset
    reset_for(1);
    after_edges(1);
    set_hold(1'b1);
    after_edges(2);
    reset_for(1);
    after_edges(PRESET_CYCLES + LATENCY + 2);
    set_hold(1'b0);
    run_out();

    // COVERAGE: hold rose and fell in every state, resets came in the middle of each state
    for (int s = 0; s < STATES; s++) begin
      $display("in %s: hold rose %0d and fell %0d times, %0d resets came", name_of(s), rises[s], falls[s],
               mid_resets[s]);
      if (s != HELD && rises[s] == 0) begin
        failures++;
        $display("fail coverage: hold never rose in %s", name_of(s));
      end
      if (s != ADAPTING && falls[s] == 0) begin
        failures++;
        $display("fail coverage: hold never fell in %s", name_of(s));
      end
      if (s != RESET && mid_resets[s] == 0) begin
        failures++;
        $display("fail coverage: no reset came in %s", name_of(s));
      end
    end
    if (across_reset < 2) begin
      failures++;
      $display("fail coverage: hold was high across %0d resets", across_reset);
    end

    // SYNCHRONISER LATENCY
    $display("hold to freeze: %0d to %0d clocks", latency_min, latency_max);
    if (latency_min != LATENCY || latency_max != LATENCY) begin
      failures++;
      $display("fail latency: want %0d clocks", LATENCY);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
