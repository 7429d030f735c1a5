`timescale 1ns/1ps

// Writes integrator 1's 1/f noise sample of every clock, for a check of its spectrum
module flicker_record;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real vin = 0.0;
  logic bs;
  int samples, file;
  string path;

  loris_modulator modulator(.clk(clk), .rst_n(rst_n), .vin(vin), .bs(bs));

  initial begin
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "flicker_record: give +samples=N");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "flicker_record: give +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "flicker_record: cannot write %s", path);
    wait (modulator.loaded);
    $fdisplay(file, "# fclk_hz %.9g", modulator.fclk_hz);

    // The model draws its noise at each falling edge
    repeat (samples) begin
      #(250e9 / modulator.fclk_hz) clk = 1'b1;
      #(500e9 / modulator.fclk_hz) clk = 1'b0;
      #(250e9 / modulator.fclk_hz);
      $fdisplay(file, "%.9e", modulator.flicker_v[1]);
    end
    $fclose(file);
    $finish;
  end

endmodule
