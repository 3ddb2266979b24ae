// Tone source for the transistor benches

`timescale 1ns/1ps

// Edges are counted from the first rising clk edge after rst_n rises (edge 1).
// Edge 1 samples warm-up sample -8, so sample n (n = -8 up) is sampled by edge
// n + 9 and drives d from edge n + 11. Sample 0 appears on d at edge 11 and
// sample 127 at edge 138. The sequence repeats every 128 samples, so warm-up
// sample -8 equals sample 120. rst_n must rise well away from a rising clk edge.
module tone_source (
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] d,
  output logic [9:0] db
);

  localparam int Samples = 128;
  localparam int Cycles = 27;
  localparam int WarmUp = 8;

  logic [5:0] tone [Samples];
  logic [6:0] sample;
  logic [5:0] code;

  // Fill one period of the tone
  // The phase is reduced to 27 n mod 128 before the sine and halves round
  // up, which gives the same codes as round(31.5 + 31.5 sin(2 pi 27 n / 128)).
  initial
    for (int n = 0; n < Samples; n++)
      tone[n] = $rtoi($floor(31.5 + 31.5 * $sin(2.0 * 3.14159265358979323846 * ((Cycles * n) % Samples) / Samples) + 0.5));

  // Step through the period
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sample <= 7'(Samples - WarmUp);
    else        sample <= sample + 7'd1;

  assign code = tone[sample];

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
