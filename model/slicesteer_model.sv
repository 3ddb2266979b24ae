// slicesteer real-number model

`timescale 1ns/1ps

// The output of one clock period is given as the mean of the differential
// output (outn - outp, in V) over each of POINTS equal parts of the period,
// counted from the retiming edge. A cell's current steps with its own delay and
// first-order time constant and adds its glitch charge at the step; both pass
// the output pole of 25 ohm and the load and core capacitance. The settled level
// includes each cell's output conductance against the 25 ohm loads. Every cell
// that changes is delayed further by the step delay of the output's direction
// times the period's output step over the full-scale step.
module slicesteer_model #(
  parameter int POINTS = 4
);

  localparam int Cells = 10;
  localparam real Period = 2.0e-9;
  localparam real Load = 25.0;
  localparam real LoadCap = 1.0e-12;
  // cell currents are measured with both outputs held 50 mV below the supply
  localparam real HeldDrop = 0.05;
  // delay change for the slope of a transition's shape
  localparam real DelayStep = 0.5e-12;

  // per-cell figures from the transistor runs
  real on_current [Cells];
  real off_current [Cells];
  real conductance [Cells];
  real delay [2][Cells];
  real tau [2][Cells];
  real charge [2][Cells];
  real output_cap;
  real step_delay [2];

  // derived tables
  logic [Cells-1:0] state [64];
  real settled [64];
  real shape [2][Cells][POINTS];
  real slope [2][Cells][POINTS];
  real full_scale;
  real pole;

  real pair [64 * 64 * POINTS];

  // the same in nanovolts, point 0 in the lowest 32 bits, for a binary record
  logic [32 * POINTS - 1:0] packed_pair [64 * 64];

  function automatic logic [Cells-1:0] decode(input int code);
    logic [Cells-1:0] cells;
    for (int k = 0; k < 7; k++)
      cells[k] = (code >> 3) > k;
    cells[7] = code[2];
    cells[8] = code[1];
    cells[9] = code[0];
    return cells;
  endfunction

  // Settled output of a code
  // A cell on a side draws its current plus conductance times that side's
  // voltage above the held level, and the side's voltage is the supply less
  // 25 ohm times its current, so each side is solved on its own.
  function automatic real settled_level(input int code);
    logic [Cells-1:0] cells;
    real positive_sum, positive_conductance, negative_sum, negative_conductance;
    real positive, negative;
    cells = decode(code);
    positive_sum = 0.0;
    positive_conductance = 0.0;
    negative_sum = 0.0;
    negative_conductance = 0.0;
    for (int k = 0; k < Cells; k++)
      if (cells[k]) begin
        positive_sum += on_current[k];
        positive_conductance += conductance[k];
      end else begin
        negative_sum += off_current[k];
        negative_conductance += conductance[k];
      end
    positive = (positive_sum + positive_conductance * HeldDrop) / (1.0 + Load * positive_conductance);
    negative = (negative_sum + negative_conductance * HeldDrop) / (1.0 + Load * negative_conductance);
    return Load * (positive - negative);
  endfunction

  // Part of a step still to come at time t after the edge
  // The step starts at the delay and passes two poles, the cell's and the output's.
  function automatic real step_left(input real t, input real start, input real cell_tau);
    real first, second, u;
    first = cell_tau;
    second = pole;
    if ($abs(first - second) < 1.0e-3 * second) first = second * 1.001;
    if (t <= start) return 1.0;
    u = t - start;
    return (first * $exp(-u / first) - second * $exp(-u / second)) / (first - second);
  endfunction

  // Integral of the part of a step still to come, from time a to b after the edge
  function automatic real step_remainder(input real a, input real b, input real start, input real cell_tau);
    real first, second, waiting, u1, u2;
    first = cell_tau;
    second = pole;
    if ($abs(first - second) < 1.0e-3 * second) first = second * 1.001;
    waiting = 0.0;
    if (a < start) waiting = ((b < start) ? b : start) - a;
    u1 = (a > start) ? a - start : 0.0;
    u2 = (b > start) ? b - start : 0.0;
    return waiting + (first * first * ($exp(-u1 / first) - $exp(-u2 / first))
                      - second * second * ($exp(-u1 / second) - $exp(-u2 / second))) / (first - second);
  endfunction

  // Share of a glitch at the delay that reaches the output between a and b
  function automatic real glitch_share(input real a, input real b, input real start);
    real u1, u2;
    u1 = (a > start) ? a - start : 0.0;
    u2 = (b > start) ? b - start : 0.0;
    return $exp(-u1 / pole) - $exp(-u2 / pole);
  endfunction

  // What a transition adds to the settled level of the new code, in V, averaged from a to b
  function automatic real transition_shape(input int direction, input int k, input real a, input real b,
                                           input real start);
    real step;
    step = Load * (on_current[k] + off_current[k]) * ((direction == 0) ? 1.0 : -1.0);
    return (-step * step_remainder(a, b, start, tau[direction][k])
            + Load * charge[direction][k] * glitch_share(a, b, start)) / (b - a);
  endfunction

  // Build the tables once the figures are loaded
  // shape[direction][cell][point] is a transition's shape over each part of the
  // period, and slope[direction][cell][point] its change per second of delay,
  // which the step delay of each pair of codes scales.
  task automatic prepare();
    real width, a, b, latest;
    width = Period / POINTS;
    pole = Load * (LoadCap + output_cap);
    for (int code = 0; code < 64; code++) begin
      state[code] = decode(code);
      settled[code] = settled_level(code);
    end
    full_scale = $abs(settled[63] - settled[0]);
    if (full_scale == 0.0) $fatal(1, "the full-scale step is zero");
    for (int direction = 0; direction < 2; direction++)
      for (int k = 0; k < Cells; k++) begin
        // A period's output depends on its own code and the one before only if
        // every step has settled, to 1e-4 of its size, by the next edge.
        latest = delay[direction][k];
        for (int sense = 0; sense < 2; sense++)
          if (step_delay[sense] > 0.0 && delay[direction][k] + step_delay[sense] > latest)
            latest = delay[direction][k] + step_delay[sense];
        if (step_left(Period, latest, tau[direction][k]) > 1.0e-4)
          $fatal(1, "cell %0d settles past the period (delay %g s with the step delay, time constant %g s)",
                 k, latest, tau[direction][k]);
        for (int point = 0; point < POINTS; point++) begin
          a = point * width;
          b = a + width;
          shape[direction][k][point] = transition_shape(direction, k, a, b, delay[direction][k]);
          slope[direction][k][point] = (transition_shape(direction, k, a, b, delay[direction][k] + DelayStep)
                                        - transition_shape(direction, k, a, b, delay[direction][k] - DelayStep))
                                       / (2.0 * DelayStep);
        end
      end
    tabulate();
  endtask

  // Output of a period
  // Every transition settles inside its period, so a period's output depends
  // only on the previous code and its own: the settled level of its code plus
  // the shape of every cell that changes. pair[] holds it for every pair of
  // codes, POINTS values from (previous * 64 + code) * POINTS.
  task automatic tabulate();
    logic [Cells-1:0] changed;
    int base, direction;
    real output_step, extra;
    for (int previous = 0; previous < 64; previous++)
      for (int code = 0; code < 64; code++) begin
        changed = state[previous] ^ state[code];
        base = (previous * 64 + code) * POINTS;
        output_step = settled[code] - settled[previous];
        extra = step_delay[(output_step >= 0.0) ? 0 : 1] * $abs(output_step) / full_scale;
        for (int point = 0; point < POINTS; point++) begin
          pair[base + point] = settled[code];
          for (int k = 0; k < Cells; k++)
            if (changed[k]) begin
              direction = state[code][k] ? 0 : 1;
              pair[base + point] += shape[direction][k][point] + extra * slope[direction][k][point];
            end
          packed_pair[previous * 64 + code][32 * point +: 32] = $rtoi($floor(pair[base + point] * 1.0e9 + 0.5));
        end
      end
  endtask

endmodule
