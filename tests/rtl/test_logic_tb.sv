// Logic testbench

`timescale 1ns/1ps

module test_logic_tb;

  localparam real Period = 2.0;
  localparam int RandomCodes = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] code = '0;
  logic       sdo;
  logic [9:0] d, db;
  logic [9:0] tone_d, tone_db, ramp_d, ramp_db;

  int failures = 0;
  int unknown_outputs = 0;
  logic [5:0] sent [$];
  bit seen [64];

  always #(Period / 2) clk = ~clk;

  slicesteer_logic dut (
    .clk  (clk),
    .rst_n(rst_n),
    .code (code),
    .test (1'b0),
    .load (1'b0),
    .sdi  (1'b0),
    .sdo  (sdo),
    .d    (d),
    .db   (db)
  );

  tone_source tone (.clk(clk), .rst_n(rst_n), .d(tone_d), .db(tone_db));
  ramp_source ramp (.clk(clk), .rst_n(rst_n), .d(ramp_d), .db(ramp_db));

  function automatic logic [9:0] expected(logic [5:0] value);
    logic [9:0] cells;
    cells[6:0] = 7'((8'd1 << value[5:3]) - 8'd1);
    cells[7] = value[2];
    cells[8] = value[1];
    cells[9] = value[0];
    return cells;
  endfunction

  function automatic int decoded(logic [9:0] cells);
    return 8 * $countones(cells[6:0]) + 4 * cells[7] + 2 * cells[8] + cells[9];
  endfunction

  // Count outputs that are X or Z, and check the code 0 state
  task automatic check_reset(string when);
    int unknown;
    unknown = $countbits({d, db, sdo}, 1'bx, 1'bz) + $countbits({tone_d, tone_db, ramp_d, ramp_db}, 1'bx, 1'bz);
    unknown_outputs += unknown;
    if (unknown != 0 || d !== '0 || db !== '1 || sdo !== 1'b0) begin
      failures++;
      $display("mismatch: %s, d %b db %b sdo %b", when, d, db, sdo);
    end
    $display("reset %s: %0d unknown outputs, d %b db %b sdo %b", when, unknown, d, db, sdo);
  endtask

  // Compare d and db with the code sent three edges earlier
  always @(posedge clk) begin
    #0.1;
    if (rst_n && sent.size() == 3) begin
      logic [5:0] value;
      value = sent.pop_front();
      if (d !== expected(value) || db !== ~expected(value)) begin
        failures++;
        $display("mismatch: code %0d gave d %b db %b", value, d, db);
      end else if (!seen[value]) begin
        seen[value] = 1'b1;
        $display("code %0d: d %b db %b", value, d, db);
      end
    end
  end

  // Record the tone and the ramp from the edges that carry their codes
  int edge_count = 0;
  int tone_codes [$];
  int ramp_codes [$];
  always @(posedge clk) begin
    #0.1;
    if (rst_n) begin
      edge_count++;
      if (edge_count >= 3 && tone_codes.size() < 136) tone_codes.push_back(decoded(tone_d));
      if (edge_count >= 3 && ramp_codes.size() < 256) ramp_codes.push_back(decoded(ramp_d));
    end
  end

  // Run reset, random codes, then reset again in the middle of the stream
  initial begin
    string line;
    #(0.25 * Period) rst_n = 1'b0;
    #(3 * Period);
    check_reset("asserted");

    @(negedge clk) rst_n = 1'b1;
    #(0.1 * Period);
    check_reset("released");

    for (int n = 0; n < RandomCodes; n++) begin
      code = (n < 64) ? 6'((n * 37) % 64) : 6'($urandom);
      sent.push_back(code);
      @(negedge clk);
    end

    #(0.25 * Period) rst_n = 1'b0;
    #(0.1 * Period);
    check_reset("asserted while running");
    sent.delete();

    foreach (seen[value])
      if (!seen[value]) begin
        failures++;
        $display("mismatch: code %0d never checked", value);
      end

    line = "tone codes:";
    foreach (tone_codes[n]) line = {line, $sformatf(" %0d", tone_codes[n])};
    $display("%s", line);
    line = "ramp codes:";
    foreach (ramp_codes[n]) line = {line, $sformatf(" %0d", ramp_codes[n])};
    $display("%s", line);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
