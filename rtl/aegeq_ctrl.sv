// Preset sequencer and hold control of the weight integrators.
`timescale 1ps / 1ps

module aegeq_ctrl #(
    parameter int PRESET_CYCLES = 1024  // 2 us at 500 MHz, about 20 time constants of the adder's offset loop
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,    // asynchronous, from a pin
    output logic en1,     // weights forced to their preset levels
    output logic en2,     // integrator inputs shorted
    output logic freeze,  // integrators' output current stopped, weights held
    output logic adapt    // high while the weights are free to adapt
);

  localparam int WIDTH = $clog2(PRESET_CYCLES + 1);

  logic [WIDTH-1:0] count;
  logic hold_meta, hold_sync;  // the two synchroniser flops
  logic en1_next, en2_next;

  // PRESET COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
    end else if (count != WIDTH'(PRESET_CYCLES)) begin
      count <= count + 1'b1;
    end
  end

  // HOLD SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_meta <= 1'b0;
      hold_sync <= 1'b0;
    end else begin
      hold_meta <= hold;
      hold_sync <= hold_meta;
    end
  end

  // RELEASE ORDER, FREEZE AND ADAPT
  // en1 falls first, so the preset switches open while the inputs are still shorted. adapt is
  // registered from the same next values, so it never overlaps en1, en2 or freeze.
  assign en1_next = count != WIDTH'(PRESET_CYCLES);
  assign en2_next = en1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en1 <= 1'b1;
      en2 <= 1'b1;
      freeze <= 1'b0;
      adapt <= 1'b0;
    end else begin
      en1 <= en1_next;
      en2 <= en2_next;
      freeze <= hold_sync;
      adapt <= !(en1_next || en2_next || hold_sync);
    end
  end

endmodule
