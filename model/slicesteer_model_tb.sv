// slicesteer model runner

`timescale 1ns/1ps

// Reads the cell figures (+cells) and a list of tones (+tones), and writes the
// records of all tones, one after the other, to a binary file (+record): for
// every period the mean output of each of its POINTS parts, in nanovolts, as
// little-endian 32-bit integers. Each record is one period of a circular
// sequence, so its last code leads into its first.
module slicesteer_model_tb #(
  parameter int POINTS = 4
);

  localparam int MaxSamples = 4096;
  localparam real Pi = 3.14159265358979323846;

  slicesteer_model #(.POINTS(POINTS)) model ();

  string cells_path, tones_path, record_path;
  int cells_file, tones_file, record_file, count, index, samples, components;
  int n, previous;
  int tone_bins [2];
  real amplitudes [2];
  int codes [MaxSamples];
  int records;

  // Sine of every phase step of the record
  // Codes take the phase as (bin * n) mod samples, so one table serves every tone.
  real sine [MaxSamples];
  int table_samples;

  task fill_sine();
    for (n = 0; n < samples; n = n + 1)
      sine[n] = $sin(2.0 * Pi * n / samples);
    table_samples = samples;
  endtask

  // Codes of the record: the tones about mid-scale, halves rounded up
  real value;

  task fill_codes();
    if (table_samples != samples) fill_sine();
    for (n = 0; n < samples; n = n + 1) begin
      value = 31.5 + amplitudes[0] * sine[(tone_bins[0] * n) % samples];
      if (components == 2) value = value + amplitudes[1] * sine[(tone_bins[1] * n) % samples];
      value = $floor(value + 0.5);
      codes[n] = (value < 0.0) ? 0 : (value > 63.0) ? 63 : $rtoi(value);
    end
  endtask

  // Read the cell figures
  task automatic read_cells();
    int k, seen;
    real figures [9];
    seen = 0;
    cells_file = $fopen(cells_path, "r");
    if (cells_file == 0) $fatal(1, "cannot open %s", cells_path);
    count = $fscanf(cells_file, "output_cap %g\n", model.output_cap);
    if (count != 1) $fatal(1, "%s does not begin with output_cap", cells_path);
    count = $fscanf(cells_file, "step_delay %g %g\n", model.step_delay[0], model.step_delay[1]);
    if (count != 2) $fatal(1, "%s holds no step_delay line after output_cap", cells_path);
    while (!$feof(cells_file)) begin
      count = $fscanf(cells_file, "cell %d %g %g %g %g %g %g %g %g %g\n", k, figures[0], figures[1], figures[2],
                      figures[3], figures[4], figures[5], figures[6], figures[7], figures[8]);
      if (count != 10 || k < 0 || k > 9) $fatal(1, "%s holds a line that is not a cell", cells_path);
      model.on_current[k] = figures[0];
      model.off_current[k] = figures[1];
      model.conductance[k] = figures[2];
      model.delay[0][k] = figures[3];
      model.tau[0][k] = figures[4];
      model.charge[0][k] = figures[5];
      model.delay[1][k] = figures[6];
      model.tau[1][k] = figures[7];
      model.charge[1][k] = figures[8];
      seen = seen | (1 << k);
    end
    $fclose(cells_file);
    if (seen != 10'h3ff) $fatal(1, "%s lacks a cell", cells_path);
  endtask

  initial begin
    if (!$value$plusargs("cells=%s", cells_path)) $fatal(1, "no +cells file");
    if (!$value$plusargs("tones=%s", tones_path)) $fatal(1, "no +tones file");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record file");
    read_cells();
    model.prepare();

    // Run every tone
    tones_file = $fopen(tones_path, "r");
    if (tones_file == 0) $fatal(1, "cannot open %s", tones_path);
    record_file = $fopen(record_path, "wb");
    if (record_file == 0) $fatal(1, "cannot open %s", record_path);
    records = 0;
    table_samples = 0;
    while (!$feof(tones_file)) begin
      count = $fscanf(tones_file, "tone %d %d %d %d %g %d %g\n", index, samples, components,
                      tone_bins[0], amplitudes[0], tone_bins[1], amplitudes[1]);
      if (count != 7 || samples < 2 || samples > MaxSamples || components < 1 || components > 2)
        $fatal(1, "%s holds a line that is not a tone", tones_path);
      fill_codes();
      previous = codes[samples - 1];
      for (n = 0; n < samples; n = n + 1) begin
        $fwrite(record_file, "%u", model.packed_pair[previous * 64 + codes[n]]);
        previous = codes[n];
      end
      records++;
    end
    $fclose(tones_file);
    $fclose(record_file);
    $display("records %0d", records);
    $finish(0);
  end

endmodule
