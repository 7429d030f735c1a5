`timescale 1ns/1ps

// Records the model's bitstream and counts its ones, for the spectrum and the test-mode count
module loris_record;

  localparam real PI = 3.14159265358979323846;
  localparam int RESET_CLOCKS = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  logic bs;

  loris_modulator modulator(.clk(clk), .rst_n(rst_n), .vin(vin), .bs(bs));

  string input_kind, bits_file, states_file, text;
  int samples, settle_clocks, count_from, count_clocks;
  real level_dbfs, dc_v, freq_hz, amplitude_v, half_period_ns, y1_end_v;
  int bits, count, edge_number, clock_number, last_edge;
  int states = 0;

  function automatic real real_plusarg(input string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "loris_record: +%s=X is needed", name);
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "loris_record: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int count_plusarg(input string name, input int default_value);
    string text, rest;
    int value;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%d%s", value, rest) != 1 || value < 0)
      $fatal(1, "loris_record: +%s=%s is not a count", name, text);
    return value;
  endfunction

  // Input for the clock that starts now, sampled by Cs1 at the end of phase 1
  function automatic real input_v(input int clock);
    if (input_kind == "sine") return amplitude_v * $sin(2.0 * PI * freq_hz * clock / modulator.fclk_hz);
    if (input_kind == "test_pos") return modulator.test_pos_v;
    if (input_kind == "test_neg") return modulator.test_neg_v;
    return dc_v;
  endfunction

  // Plusargs
  initial begin
    if (!$value$plusargs("input=%s", input_kind)) input_kind = "dc";
    if (input_kind == "sine") begin
      level_dbfs = real_plusarg("level_dbfs");
      freq_hz = real_plusarg("freq_hz");
    end else if (input_kind == "dc") begin
      dc_v = $test$plusargs("dc_v=") ? real_plusarg("dc_v") : 0.0;
    end else if (input_kind != "test_pos" && input_kind != "test_neg") begin
      $fatal(1, "loris_record: +input=%s is not sine, dc, test_pos or test_neg", input_kind);
    end
    samples = count_plusarg("samples", 0);
    settle_clocks = count_plusarg("settle", 1024);
    count_from = count_plusarg("count_from", 33);
    count_clocks = count_plusarg("count_clocks", 0);
    if (count_from < 1) $fatal(1, "loris_record: +count_from starts at 1");
    if (samples > 0 && !$value$plusargs("bits=%s", bits_file))
      $fatal(1, "loris_record: +samples needs +bits=FILE");
    if (samples == 0 && count_clocks == 0) $fatal(1, "loris_record: nothing to do, give +samples or +count_clocks");
    last_edge = settle_clocks + samples;
    if (count_clocks > 0 && count_from + count_clocks - 1 > last_edge) last_edge = count_from + count_clocks - 1;
  end

  // Clock from the model's fclk_hz, once the parameters are in
  initial begin
    wait (modulator.loaded);
    half_period_ns = 0.5e9 / modulator.fclk_hz;
    amplitude_v = modulator.vref_v * 10.0 ** (level_dbfs / 20.0);
    $display("loris_record: corner %s, sample %0d, input %s", modulator.corner,
             modulator.sample, input_kind);
    $display("fclk_hz = %.9g", modulator.fclk_hz);
    forever #(half_period_ns) clk = ~clk;
  end

  // Reset, then the count and the record. Rising edges after rst_n rises are numbered from 1.
  initial begin
    wait (modulator.loaded);
    if (samples > 0) begin
      bits = $fopen(bits_file, "w");
      if (bits == 0) $fatal(1, "loris_record: cannot write %s", bits_file);
    end

    // integrator outputs of the recorded clocks, for the datasheet's histograms
    if ($value$plusargs("states=%s", states_file)) begin
      if (samples == 0) $fatal(1, "loris_record: +states needs +samples");
      states = $fopen(states_file, "w");
      if (states == 0) $fatal(1, "loris_record: cannot write %s", states_file);
    end

    clock_number = 0;
    vin = input_v(clock_number);
    // rst_n rises in the middle of phase 2, away from both edges of the model
    repeat (RESET_CLOCKS) @(negedge clk);
    #(half_period_ns / 2.0) rst_n = 1'b1;

    count = 0;
    for (edge_number = 1; edge_number <= last_edge; edge_number++) begin
      @(posedge clk);
      clock_number++;
      vin = input_v(clock_number);
      if (edge_number >= count_from && edge_number < count_from + count_clocks) count += bs;
      if (edge_number == count_from + count_clocks - 1) y1_end_v = modulator.y1;
      if (edge_number > settle_clocks && edge_number <= settle_clocks + samples) begin
        $fdisplay(bits, "%b", bs);
        if (states != 0) $fdisplay(states, "%.6f %.6f", modulator.y1, modulator.y2);
      end
      if (bs !== 1'b0 && bs !== 1'b1) $fatal(1, "loris_record: bs is %b at rising edge %0d", bs, edge_number);
    end

    if (samples > 0) $fclose(bits);
    if (states != 0) $fclose(states);
    if (count_clocks > 0) begin
      $display("count = %0d", count);
      $display("y1_end_v = %.6g", y1_end_v);
    end
    $finish;
  end

endmodule
