// Ramp source for the transistor benches

`timescale 1ns/1ps

// Edges are counted from the first rising clk edge after rst_n rises (edge 1).
// Code k (0 to 63) is sampled by edges k HOLD + 1 to (k + 1) HOLD and drives d
// from edge k HOLD + 3 for HOLD cycles. After code 63 the ramp starts again
// at 0. rst_n must rise well away from a rising clk edge.
module ramp_source #(
  parameter int HOLD = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] d,
  output logic [9:0] db
);

  logic [5:0] code;
  logic [$clog2(HOLD + 1) - 1:0] held;

  // Hold each code, then step
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      held <= '0;
    end else if (held == HOLD - 1) begin
      code <= code + 6'd1;
      held <= '0;
    end else begin
      held <= held + 1'b1;
    end

  slicesteer_logic logic_block (
    .clk  (clk),
    .rst_n(rst_n),
    .code (code),
    .test (1'b0),
    .load (1'b0),
    .sdi  (1'b0),
    .sdo  (),
    .d    (d),
    .db   (db)
  );

endmodule
