// Preset sequencer that releases the weight integrators after reset.
`timescale 1ps / 1ps

module aegeq_ctrl #(
    parameter int PRESET_CYCLES = 64
) (
    input  logic clk,
    input  logic rst_n,
    output logic en1,  // weights forced to their preset levels
    output logic en2   // integrator inputs shorted
);

  localparam int WIDTH = $clog2(PRESET_CYCLES + 1);

  logic [WIDTH-1:0] count;

  // PRESET COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
    end else if (count != WIDTH'(PRESET_CYCLES)) begin
      count <= count + 1'b1;
    end
  end

  // RELEASE ORDER
  // en1 falls first, so the preset switches open while the inputs are still shorted.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en1 <= 1'b1;
      en2 <= 1'b1;
    end else begin
      en1 <= count != WIDTH'(PRESET_CYCLES);
      en2 <= en1;
    end
  end

endmodule
