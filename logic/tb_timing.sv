// Directed run of touwave_ctrl and the model for the datasheet's timing
// diagram: wake-up, a gain change, a one-cycle off request and power-down.
// Writes the pins and the output envelope every nanosecond.
`timescale 1fs / 1fs

module tb_timing #(
  parameter string PARAMS = "model/params/ss_hot.txt",
  parameter string TRACE = "build/logic/timing.csv"
);
  localparam longint STEP = 64'd1_000_000;

  logic clk, sample_clk;
  tb_clocks clocks (.clk, .sample_clk);

  logic rst_n, enable_request = 0, low_gain_request = 0;
  logic enable, low_gain, fast_settle, ready;
  real  vin = 0.0, vout;

  touwave_ctrl dut (
    .clk, .rst_n, .enable_request, .low_gain_request,
    .enable, .low_gain, .fast_settle, .ready
  );
  touwave #(.PARAMS(PARAMS), .NOISE(0)) amplifier (
    .clk(sample_clk), .vin, .enable, .low_gain, .vout
  );

  // -40 dBm at 4 GHz
  always @(negedge sample_clk)
    vin = 4.472e-3 * $sin(2.0 * 3.14159265358979323846 * 4e9 * $realtime * 1e-15);

  // envelope: output peak over each nanosecond
  real peak = 0.0;
  always @(negedge sample_clk)
    if ((vout < 0 ? -vout : vout) > peak) peak = vout < 0 ? -vout : vout;

  int trace;
  initial begin
    trace = $fopen(TRACE, "w");
    if (trace == 0) $fatal(1, "tb_timing: cannot open %s", TRACE);
    $fdisplay(trace, "time_ns,rst_n,enable_request,low_gain_request,enable,low_gain,fast_settle,ready,envelope_v");
    forever begin
      #(STEP);
      $fdisplay(trace, "%0d,%b,%b,%b,%b,%b,%b,%b,%.6e", $time / STEP, rst_n, enable_request,
                low_gain_request, enable, low_gain, fast_settle, ready, peak);
      peak = 0.0;
    end
  end

  initial begin
    #(64'd500_000) rst_n = 0;
    #(64'd39_800_000) rst_n = 1;
    #(64'd60_000_000) enable_request = 1;
    #(64'd1_000_000_000) low_gain_request = 1;
    #(64'd200_000_000) enable_request = 0;
    #(64'd20_000_000) enable_request = 1;
    #(64'd1_000_000_000) enable_request = 0;
    #(64'd150_000_000);
    $fclose(trace);
    $finish;
  end
endmodule
