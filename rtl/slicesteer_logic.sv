// slicesteer cell logic

`timescale 1ns/1ps

// Latency is three rising edges: a code sampled by edge n drives d and db
// from edge n + 2 on.
module slicesteer_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] code,
  input  logic       test,
  input  logic       load,
  input  logic       sdi,
  output logic       sdo,
  output logic [9:0] d,
  output logic [9:0] db
);

  logic [5:0] code_in;
  logic [5:0] code_held;
  logic [9:0] cells;
  (* keep *) logic [9:0] cells_low;

  // Input register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code_in <= '0;
    else        code_in <= code;

  // Replay stage
  // The self-test memory is not built yet, so test, load and sdi are left
  // unconnected and sdo is held low. The test mux will sit in front of code_held.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code_held <= '0;
    else        code_held <= code_in;

  assign sdo = 1'b0;

  // Decode the upper bits to a 7-bit thermometer
  for (genvar i = 0; i < 7; i++) begin : thermometer
    assign cells[i] = code_held[5:3] > i;
  end

  // Pass the lower bits, LSB on cells[9]
  assign cells[9:7] = {code_held[0], code_held[1], code_held[2]};

  // Output registers
  // db comes from its own reset-low registers through an inverter, because a
  // set flop (dfstp) rises 0.4 ns later than dfrtp at ss_n40C_1v60 and would
  // miss the masters' window. keep stops synthesis merging them into d.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d <= '0;
    else        d <= cells;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cells_low <= '0;
    else        cells_low <= cells;

  assign db = ~cells_low;

endmodule
