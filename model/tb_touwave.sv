// Known-answer testbench for touwave, on tests/cases/model_known.txt and
// model_known_cubic.txt, in both modes and through the pins' sequences.
module tb_touwave;
  timeunit 1fs;
  timeprecision 1fs;

  localparam PARAMS = "tests/cases/model_known.txt";
  localparam CUBIC_PARAMS = "tests/cases/model_known_cubic.txt";
  localparam real PI = 3.14159265358979323846;

  // answers that follow from model_known.txt
  localparam real FS_HZ = 64e9;
  localparam real GAIN_DB = 20.0;
  localparam real VSAT_V = 20e-3;
  localparam real OUTPUT_NOISE_V_RTHZ = 10 * 1e-9;

  // The tone sits at fs/16, so 16 samples hold exactly one period.
  localparam int  TONE_PERIOD = 16;
  localparam int  SETTLE = 4096;
  localparam int  TONE_SAMPLES = 4096;
  localparam real SMALL_V = 1e-5;
  localparam real KNEE_V = 1.00144 * VSAT_V;

  // third harmonic of the cubic term, 10 mV with cubic_per_v2 = 100
  localparam real CUBIC_V = 10e-3;
  localparam real HD3 = 100.0 * CUBIC_V ** 2 / 4.0 / (1.0 + 0.75 * 100.0 * CUBIC_V ** 2);

  // Hann blocks for the noise, the first one dropped while the tanks settle
  localparam int  BLOCK = 256;
  localparam int  BLOCKS = 1000;
  localparam int  BIN = BLOCK / TONE_PERIOD;

  // modes: 64 samples of wake-up, 32 of gain switching, a quarter of the gain
  localparam int  WAKE_SAMPLES = 64;
  localparam int  SWITCH_SAMPLES = 32;
  localparam real LG_GAIN_DB = 20.0 * $log10(2.5);
  localparam real MODE_V = 1e-3;
  localparam int  MODE_SAMPLES = 8192;
  localparam int  ENABLE_AT = 100;
  localparam int  DISABLE_AT = 1024;
  localparam int  REENABLE_AT = DISABLE_AT + ENABLE_AT;
  localparam int  COMPARED = 400;
  localparam int  SWITCH_AT = 2048;
  localparam int  MODE_WINDOW = 4096;
  localparam int  UNKNOWN_ENABLE_AT = 500;
  localparam int  UNKNOWN_ENABLE_SAMPLES = 10;
  localparam int  UNKNOWN_LOW_GAIN_AT = 600;
  localparam int  UNKNOWN_LOW_GAIN_SAMPLES = 5;

  localparam longint PERIOD = longint'(1e15 / FS_HZ);

  logic tone_clk = 0, noise_clk = 0;
  real  linear_in = 0.0, knee_in = 0.0, half_in = 0.0, noise_in = 0.0, cubic_in = 0.0;
  real  linear_out, knee_out, half_out, noise_out, cubic_out;

  touwave #(.PARAMS(PARAMS), .NOISE(0)) linear_model (
    .clk(tone_clk), .vin(linear_in), .enable(1'b1), .low_gain(1'b0), .vout(linear_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) knee_model (
    .clk(tone_clk), .vin(knee_in), .enable(1'b1), .low_gain(1'b0), .vout(knee_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) half_model (
    .clk(tone_clk), .vin(half_in), .enable(1'b1), .low_gain(1'b0), .vout(half_out));
  touwave #(.PARAMS(CUBIC_PARAMS), .NOISE(0)) cubic_model (
    .clk(tone_clk), .vin(cubic_in), .enable(1'b1), .low_gain(1'b0), .vout(cubic_out));
  touwave #(.PARAMS(PARAMS), .SEED(7), .NOISE(1)) noise_model (
    .clk(noise_clk), .vin(noise_in), .enable(1'b1), .low_gain(1'b0), .vout(noise_out));

  logic mode_clk = 0;
  real  mode_in = 0.0;
  logic wake_enable = 0, switch_low_gain = 0, unknown_enable = 1, unknown_low_gain = 0;
  real  off_out, wake_out, hg_out, lg_out, switch_out, unknown_out;

  touwave #(.PARAMS(PARAMS), .NOISE(0)) off_model (
    .clk(mode_clk), .vin(mode_in), .enable(1'b0), .low_gain(1'b0), .vout(off_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) wake_model (
    .clk(mode_clk), .vin(mode_in), .enable(wake_enable), .low_gain(1'b0), .vout(wake_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) hg_model (
    .clk(mode_clk), .vin(mode_in), .enable(1'b1), .low_gain(1'b0), .vout(hg_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) lg_model (
    .clk(mode_clk), .vin(mode_in), .enable(1'b1), .low_gain(1'b1), .vout(lg_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) switch_model (
    .clk(mode_clk), .vin(mode_in), .enable(1'b1), .low_gain(switch_low_gain), .vout(switch_out));
  touwave #(.PARAMS(PARAMS), .NOISE(0)) unknown_model (
    .clk(mode_clk), .vin(mode_in), .enable(unknown_enable), .low_gain(unknown_low_gain), .vout(unknown_out));

  int failures = 0;
  int checks = 0;
  int outputs = 0;
  int not_finite = 0;

  function automatic bit finite(real x);
    bit [63:0] bits = $realtobits(x);
    return bits[62:52] != 11'h7ff;
  endfunction

  function automatic real abs_real(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real db20(real x);
    return 20.0 * $log10(x);
  endfunction

  task automatic report(string name, bit pass, string measured);
    $display("%s %s: %s", pass ? "PASS" : "FAIL", name, measured);
    checks++;
    if (!pass) failures++;
  endtask

  task automatic count_output(real x);
    outputs++;
    if (!finite(x)) not_finite++;
  endtask

  // one clock period, sampled at the rising edge
  task automatic tone_tick();
    #(PERIOD / 2) tone_clk = 1;
    #(PERIOD - PERIOD / 2) tone_clk = 0;
  endtask

  task automatic mode_tick();
    #(PERIOD / 2) mode_clk = 1;
    #(PERIOD - PERIOD / 2) mode_clk = 0;
  endtask

  task automatic noise_tick();
    #(PERIOD / 2) noise_clk = 1;
    #(PERIOD - PERIOD / 2) noise_clk = 0;
  endtask

  // one DFT bin, accumulated sample by sample
  task automatic accumulate(inout real re, inout real im, input real x, input real angle);
    re += x * $cos(angle);
    im -= x * $sin(angle);
  endtask

  function automatic real gain_db(real out_re, real out_im, real in_re, real in_im);
    return 10.0 * $log10((out_re ** 2 + out_im ** 2) / (in_re ** 2 + in_im ** 2));
  endfunction

  initial begin
    real linear_x_re, linear_x_im, linear_y_re, linear_y_im;
    real knee_x_re, knee_x_im, knee_y_re, knee_y_im;
    real half_x_re, half_x_im, half_y_re, half_y_im;
    real cubic_1_re, cubic_1_im, cubic_3_re, cubic_3_im, ratio, ratio_phase;
    real noise_re, noise_im;
    real angle, phase, linear_db, knee_drop, half_drop, weight, weight_sum, power_sum, density;
    string text;

    // tones
    for (int n = 0; n < SETTLE + TONE_SAMPLES; n++) begin
      angle = 2.0 * PI * n / TONE_PERIOD;
      linear_in = SMALL_V * $sin(angle);
      knee_in = KNEE_V * $sin(angle);
      half_in = 0.5 * knee_in;
      cubic_in = CUBIC_V * $sin(angle);
      tone_tick();
      count_output(cubic_out);
      count_output(linear_out);
      count_output(knee_out);
      count_output(half_out);
      if (n >= SETTLE) begin
        accumulate(linear_x_re, linear_x_im, linear_in, angle);
        accumulate(linear_y_re, linear_y_im, linear_out, angle);
        accumulate(knee_x_re, knee_x_im, knee_in, angle);
        accumulate(knee_y_re, knee_y_im, knee_out, angle);
        accumulate(half_x_re, half_x_im, half_in, angle);
        accumulate(half_y_re, half_y_im, half_out, angle);
        accumulate(cubic_1_re, cubic_1_im, cubic_out, angle);
        accumulate(cubic_3_re, cubic_3_im, cubic_out, 3.0 * angle);
      end
    end

    linear_db = gain_db(linear_y_re, linear_y_im, linear_x_re, linear_x_im);
    phase = 180.0 / PI * $atan2(linear_y_im * linear_x_re - linear_y_re * linear_x_im,
                                linear_y_re * linear_x_re + linear_y_im * linear_x_im);
    $sformat(text, "%.4f dB (expected %.2f +- 0.05), phase %.3f deg (+- 5)", linear_db, GAIN_DB, phase);
    report("gain at 4 GHz", abs_real(linear_db - GAIN_DB) <= 0.05 && abs_real(phase) <= 5.0, text);

    // noise
    weight_sum = 0.0;
    for (int k = 0; k < BLOCK; k++) weight_sum += (0.5 - 0.5 * $cos(2.0 * PI * k / BLOCK)) ** 2;
    power_sum = 0.0;
    for (int block = 0; block < BLOCKS + 1; block++) begin
      noise_re = 0.0;
      noise_im = 0.0;
      for (int k = 0; k < BLOCK; k++) begin
        noise_tick();
        count_output(noise_out);
        weight = 0.5 - 0.5 * $cos(2.0 * PI * k / BLOCK);
        accumulate(noise_re, noise_im, weight * noise_out, 2.0 * PI * BIN * k / BLOCK);
      end
      if (block > 0) power_sum += noise_re ** 2 + noise_im ** 2;
    end
    density = $sqrt(2.0 * power_sum / BLOCKS / (FS_HZ * weight_sum));
    $sformat(text, "%.4g V/rtHz, %.3f dB from %.4g (+- 0.5 dB, %0d blocks of %0d)",
             density, db20(density / OUTPUT_NOISE_V_RTHZ), OUTPUT_NOISE_V_RTHZ, BLOCKS, BLOCK);
    report("output noise at 4 GHz", abs_real(db20(density / OUTPUT_NOISE_V_RTHZ)) <= 0.5, text);

    // compression
    knee_drop = linear_db - gain_db(knee_y_re, knee_y_im, knee_x_re, knee_x_im);
    half_drop = linear_db - gain_db(half_y_re, half_y_im, half_x_re, half_x_im);
    $sformat(text, "drop %.4f dB at %.4g V (1.00 +- 0.10), %.4f dB at %.4g V (under 0.2)",
             knee_drop, KNEE_V, half_drop, KNEE_V / 2.0);
    report("1 dB compression at 4 GHz", abs_real(knee_drop - 1.0) <= 0.10 && half_drop < 0.2, text);

    // cubic term: size and sign of the third harmonic
    ratio = $sqrt((cubic_3_re ** 2 + cubic_3_im ** 2) / (cubic_1_re ** 2 + cubic_1_im ** 2));
    ratio_phase = 180.0 / PI * $atan2(cubic_3_im * cubic_1_re - cubic_3_re * cubic_1_im,
                                      cubic_3_re * cubic_1_re + cubic_3_im * cubic_1_im);
    $sformat(text, "third harmonic %.3f dB from %.3f dB, phase %.1f deg (180 +- 5)",
             db20(ratio), db20(HD3), ratio_phase);
    report("cubic term at 4 GHz", abs_real(db20(ratio / HD3)) <= 0.1 && abs_real(abs_real(ratio_phase) - 180.0) <= 5.0, text);

    // modes
    run_modes();

    // every output finite
    $sformat(text, "%0d of %0d outputs NaN or infinite", not_finite, outputs);
    report("finite outputs", not_finite == 0, text);

    if (failures > 0) $fatal(1, "tb_touwave: %0d of %0d checks failed", failures, checks);
    $display("tb_touwave: all %0d checks passed", checks);
    $finish;
  end

  // One tone drives every mode instance. wake_model is enabled at ENABLE_AT,
  // off at DISABLE_AT and enabled again at REENABLE_AT, a whole number of
  // tone periods later, so its second wake-up must repeat the first exactly.
  real wake_record [COMPARED + WAKE_SAMPLES + ENABLE_AT];

  task automatic run_modes();
    real angle, x_re, x_im, lg_re, lg_im, switch_re, switch_im, lg_db, switch_db;
    int off_nonzero, wake_nonzero, wake_repeat_errors, switch_early, unknown_nonzero;
    bit woke, switched;
    string text, woke_text, switched_text;

    for (int n = 0; n < MODE_SAMPLES; n++) begin
      // the phase from n modulo the period, so the tone repeats bit for bit
      angle = 2.0 * PI * (n % TONE_PERIOD) / TONE_PERIOD;
      mode_in = MODE_V * $sin(angle);
      wake_enable = (n >= ENABLE_AT && n < DISABLE_AT) || n >= REENABLE_AT;
      switch_low_gain = n >= SWITCH_AT;
      unknown_enable = n >= UNKNOWN_ENABLE_AT && n < UNKNOWN_ENABLE_AT + UNKNOWN_ENABLE_SAMPLES ? 1'bx : 1'b1;
      unknown_low_gain = n >= UNKNOWN_LOW_GAIN_AT && n < UNKNOWN_LOW_GAIN_AT + UNKNOWN_LOW_GAIN_SAMPLES
                         ? 1'bz : 1'b0;
      mode_tick();
      count_output(off_out);
      count_output(wake_out);
      count_output(lg_out);
      count_output(switch_out);
      count_output(unknown_out);

      if (off_out != 0.0) off_nonzero++;

      if (n < ENABLE_AT + WAKE_SAMPLES || (n >= DISABLE_AT && n < REENABLE_AT + WAKE_SAMPLES)) begin
        if (wake_out != 0.0) wake_nonzero++;
      end
      if (n == ENABLE_AT + WAKE_SAMPLES) woke = wake_out != 0.0;
      if (n < $size(wake_record)) wake_record[n] = wake_out;
      if (n >= REENABLE_AT + WAKE_SAMPLES && n < REENABLE_AT + WAKE_SAMPLES + COMPARED
          && wake_out != wake_record[n - DISABLE_AT]) wake_repeat_errors++;

      if (n < SWITCH_AT + SWITCH_SAMPLES && switch_out != hg_out) switch_early++;
      if (n == SWITCH_AT + SWITCH_SAMPLES) switched = switch_out != hg_out;

      if ((n >= UNKNOWN_ENABLE_AT && n < UNKNOWN_ENABLE_AT + UNKNOWN_ENABLE_SAMPLES)
          || (n >= UNKNOWN_LOW_GAIN_AT && n < UNKNOWN_LOW_GAIN_AT + UNKNOWN_LOW_GAIN_SAMPLES))
        if (unknown_out != 0.0) unknown_nonzero++;

      if (n >= MODE_SAMPLES - MODE_WINDOW) begin
        accumulate(x_re, x_im, mode_in, angle);
        accumulate(lg_re, lg_im, lg_out, angle);
        accumulate(switch_re, switch_im, switch_out, angle);
      end
    end

    $sformat(text, "%0d nonzero outputs in %0d samples", off_nonzero, MODE_SAMPLES);
    report("zero output while off", off_nonzero == 0, text);

    // Icarus pads a conditional of two string literals to the longer one
    woke_text = "zero";
    if (woke) woke_text = "nonzero";
    $sformat(text, "%0d nonzero outputs while off or waking, first output after %0d samples %s, %0d of %0d differ after the second wake-up",
             wake_nonzero, WAKE_SAMPLES, woke_text, wake_repeat_errors, COMPARED);
    report("wake-up from cleared filters", wake_nonzero == 0 && woke && wake_repeat_errors == 0, text);

    lg_db = gain_db(lg_re, lg_im, x_re, x_im);
    switch_db = gain_db(switch_re, switch_im, x_re, x_im);
    $sformat(text, "%.4f dB from the start, %.4f dB after the switch (expected %.4f +- 0.05)",
             lg_db, switch_db, LG_GAIN_DB);
    report("low-gain gain at 4 GHz", abs_real(lg_db - LG_GAIN_DB) <= 0.05 && abs_real(switch_db - LG_GAIN_DB) <= 0.05,
           text);

    switched_text = "does not";
    if (switched) switched_text = "differs";
    $sformat(text, "%0d samples of the %0d before the switch differ from high gain, the next one %s",
             switch_early, SWITCH_AT + SWITCH_SAMPLES, switched_text);
    report("gain switch after switch_s", switch_early == 0 && switched, text);

`ifdef VERILATOR
    $display("NOT RUN unknown pins: Verilator has two-state logic, so x and z never reach the model");
`else
    $sformat(text, "%0d counted (expected %0d), %0d nonzero outputs while unknown", unknown_model.unknown_inputs,
             UNKNOWN_ENABLE_SAMPLES + UNKNOWN_LOW_GAIN_SAMPLES, unknown_nonzero);
    report("unknown pins", unknown_model.unknown_inputs == UNKNOWN_ENABLE_SAMPLES + UNKNOWN_LOW_GAIN_SAMPLES
           && unknown_nonzero == 0, text);
`endif
  endtask
endmodule
