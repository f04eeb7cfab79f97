// Runs touwave over a file of input samples and pin states (vin enable
// low_gain, one sample a line) and writes its output samples.
module drive_touwave #(
  parameter     PARAMS = "model/params/tt.txt",
  parameter int SEED   = 1,
  parameter bit NOISE  = 1
) ();
  timeunit 1fs;
  timeprecision 1fs;

  logic clk = 0;
  real  vin = 0.0;
  logic enable = 0, low_gain = 0;
  real  vout;

  touwave #(.PARAMS(PARAMS), .SEED(SEED), .NOISE(NOISE)) model (
    .clk(clk), .vin(vin), .enable(enable), .low_gain(low_gain), .vout(vout));

  initial begin
    string in_path, out_path, line;
    int in_file, out_file, count, enable_value, low_gain_value;
    longint period, high;

    if (!$value$plusargs("in=%s", in_path)) $fatal(1, "drive_touwave: +in=FILE missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "drive_touwave: +out=FILE missing");
    in_file = $fopen(in_path, "r");
    if (in_file == 0) $fatal(1, "drive_touwave: cannot open %s", in_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "drive_touwave: cannot open %s", out_path);

    // Whole femtoseconds keep every rising edge exactly one period apart.
    wait (model.loaded);
    period = longint'(1e15 / model.fs_hz);
    high = period / 2;

    // sample n in, output of sample n out
    // verilator lint_off ZERODLY
    while ($fgets(line, in_file) != 0) begin
      count++;
      if ($sscanf(line, "%f %d %d", vin, enable_value, low_gain_value) != 3
          || enable_value < 0 || enable_value > 1 || low_gain_value < 0 || low_gain_value > 1)
        $fatal(1, "drive_touwave: %s:%0d: expected vin enable low_gain", in_path, count);
      enable = enable_value[0];
      low_gain = low_gain_value[0];
      #(period - high) clk = 1;
      #(high) $fdisplay(out_file, "%.9e", vout);
      clk = 0;
    end
    // verilator lint_on ZERODLY
    if (count == 0) $fatal(1, "drive_touwave: no samples in %s", in_path);

    $fclose(in_file);
    $fclose(out_file);
    $finish;
  end
endmodule
