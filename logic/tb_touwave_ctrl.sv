// Self-checking testbench of touwave_ctrl driving the model. Random requests
// at times asynchronous to the 62.4 MHz clock, resets in mid-run, a cycle
// reference of the control block, and the model's output level while ready.
`timescale 1fs / 1fs

module tb_touwave_ctrl
  import tb_clocks_pkg::*;
#(
  parameter string PARAMS = "model/params/ss_hot.txt"
);
  // The synthesised netlist carries the RTL's defaults, so these must match
  // them; a mismatch shows up as failures.
  localparam int FAST   = 19;
  localparam int WAIT   = 27;
  localparam int SETTLE = 1;
  localparam int OFF    = 1;

  localparam real    TONE_HZ = 4e9;
  localparam real    TONE_V = 4.472e-3;             // -40 dBm, half the source EMF
  localparam real    LEVEL_DB = 0.5;
  localparam longint CALIBRATION = 64'd1_600_000_000; // references settled and read

  string params;
  int    seed;
  int    edge_target;

  // clocks
  logic clk, sample_clk;
  tb_clocks clocks (.clk, .sample_clk);

  // control block
  logic rst_n, enable_request = 0, low_gain_request = 0;
  logic enable, low_gain, fast_settle, ready;

  touwave_ctrl dut (
    .clk, .rst_n, .enable_request, .low_gain_request,
    .enable, .low_gain, .fast_settle, .ready
  );

  // the amplifier and two references always on, one in each mode
  real  vin = 0.0, vout, high_out, low_out;
  logic calibrating = 1;
  wire  reference_clk = sample_clk & calibrating;

  touwave #(.PARAMS(PARAMS), .NOISE(0)) amplifier (
    .clk(sample_clk), .vin, .enable, .low_gain, .vout
  );
  touwave #(.PARAMS(PARAMS), .NOISE(0)) high_reference (
    .clk(reference_clk), .vin, .enable(1'b1), .low_gain(1'b0), .vout(high_out)
  );
  touwave #(.PARAMS(PARAMS), .NOISE(0)) low_reference (
    .clk(reference_clk), .vin, .enable(1'b1), .low_gain(1'b1), .vout(low_out)
  );

  // 4 GHz tone, a new value half a sample before each model edge
  longint sample_count = 0;
  always @(negedge sample_clk) begin
    sample_count++;
    vin = TONE_V * $sin(2.0 * 3.14159265358979323846 * TONE_HZ * $realtime * 1e-15);
  end

  int failures = 0, unknown_outputs = 0;
  int request_edges = 0, resets = 0, level_checks = 0, cycle_checks = 0, off_checks = 0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL %0t fs: %s", $time, what);
  endtask

  // reference levels of each mode
  real high_peak = 0.0, low_peak = 0.0, high_level = 0.0, low_level = 0.0;
  always @(posedge sample_clk)
    if (calibrating && $time > CALIBRATION - 200_000_000) begin
      if ((high_out < 0 ? -high_out : high_out) > high_peak) high_peak = high_out < 0 ? -high_out : high_out;
      if ((low_out < 0 ? -low_out : low_out) > low_peak) low_peak = low_out < 0 ? -low_out : low_out;
    end

  // Output peak over each clock cycle, read after the model's edge. The
  // samples of the first 100 ps may still have seen the old pins.
  real     peak = 0.0;
  realtime window_start = 0;
  always @(negedge sample_clk)
    if ($realtime - window_start > 100_000) begin
      if ((vout < 0 ? -vout : vout) > peak) peak = vout < 0 ? -vout : vout;
    end

  function automatic real db_of(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Cycle reference. The requests are sampled just before each edge, as the
  // synchroniser's first flop does, and the expected outputs are set for
  // the edge itself.
  logic [1:0] reset_pipe = 0, enable_pipe = 0, gain_pipe = 0;
  logic expected_enable = 0, expected_low = 0, expected_fast = 0, expected_ready = 0;
  int   on_cycles = 0, off_cycles = 0, settle_left = 0;

  always @(negedge rst_n) begin
    reset_pipe = 0;
    enable_pipe = 0;
    gain_pipe = 0;
    {expected_enable, expected_low, expected_fast, expected_ready} = 0;
    off_cycles = 0;
    settle_left = 0;
  end

  // windows of the cycle that ends at this edge
  logic window_ready = 0, window_low = 0, window_off = 0;

  always @(posedge clk) begin
    logic active, enable_taken, gain_taken;
    real  level;

    // judge the cycle that ends here
    if (!calibrating) begin
      if (window_ready) begin
        level = window_low ? low_level : high_level;
        level_checks++;
        if (peak <= 0.0 || (db_of(peak / level) > LEVEL_DB || db_of(peak / level) < -LEVEL_DB)) begin
          // a ternary of two literals pads the shorter one with a NUL in Icarus
          if (window_low) fail($sformatf("ready high with output peak %g V against %g V in low gain", peak, level));
          else fail($sformatf("ready high with output peak %g V against %g V in high gain", peak, level));
        end
      end
      if (window_off) begin
        off_checks++;
        if (peak != 0.0) fail($sformatf("output peak %g V while off", peak));
      end
    end
    peak = 0.0;
    window_start = $realtime;

    // reference step
    active = reset_pipe[1];
    enable_taken = enable_pipe[1];
    gain_taken = gain_pipe[1];
    if (rst_n) reset_pipe = {reset_pipe[0], 1'b1};
    if (active) begin
      enable_pipe = {enable_pipe[0], enable_request};
      gain_pipe = {gain_pipe[0], low_gain_request};

      if (!expected_enable) off_cycles++;
      if (!enable_taken) begin
        if (expected_enable) off_cycles = 0;
        {expected_enable, expected_low, expected_fast, expected_ready} = 0;
      end else if (!expected_enable) begin
        if (off_cycles >= OFF) begin
          expected_enable = 1;
          expected_fast = 1;
          expected_low = gain_taken;
          on_cycles = 0;
          settle_left = 0;
        end
      end else begin
        on_cycles++;
        expected_fast = on_cycles < FAST;
        if (gain_taken != expected_low) begin
          expected_low = gain_taken;
          settle_left = SETTLE;
          expected_ready = 0;
        end else begin
          if (settle_left > 0) settle_left--;
          expected_ready = on_cycles >= FAST + WAIT && settle_left == 0;
        end
      end
    end
  end

  // compare just after the edge, once every output has settled
  always @(posedge clk) begin
    #(1000);
    if (^{enable, low_gain, fast_settle, ready} === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN %0t fs: enable %b low_gain %b fast_settle %b ready %b",
                 $time, enable, low_gain, fast_settle, ready);
    end else begin
      cycle_checks++;
      if ({enable, low_gain, fast_settle, ready} !==
          {expected_enable, expected_low, expected_fast, expected_ready})
        fail($sformatf("outputs %b%b%b%b, expected %b%b%b%b (enable low_gain fast_settle ready)",
                       enable, low_gain, fast_settle, ready,
                       expected_enable, expected_low, expected_fast, expected_ready));
    end
    window_ready = ready === 1'b1;
    window_low = low_gain === 1'b1;
    window_off = enable === 1'b0 && expected_enable == 0;
  end

  // also between edges, where a floating output would show
  always @(negedge clk)
    if (!calibrating && ^{enable, low_gain, fast_settle, ready} === 1'bx) unknown_outputs++;

  // Ready must fall within three cycles of a request edge that stays. A
  // request held against the mode that ready stands for is a failure from
  // its third cycle on.
  realtime enable_changed = 0, gain_changed = 0;
  always @(enable_request) enable_changed = $realtime;
  always @(low_gain_request) gain_changed = $realtime;

  always @(posedge clk) begin
    #(2000);
    if (ready === 1'b1 && !calibrating) begin
      if (enable_request !== 1'b1 && $realtime - enable_changed >= 3 * CLOCK_PERIOD)
        fail("ready still high three cycles after enable_request fell");
      if (low_gain_request !== low_gain && $realtime - gain_changed >= 3 * CLOCK_PERIOD)
        fail("ready still high three cycles after low_gain_request changed");
    end
  end

  // Times are drawn away from the clock edges by 200 ps, since a zero-delay
  // netlist would otherwise race the request against the edge.
  function automatic longint away_from_edge(longint delay);
    longint at = $time + delay;
    longint phase = (at + CLOCK_PERIOD / 2) % CLOCK_PERIOD;
    if (phase < 200_000 || phase > CLOCK_PERIOD - 200_000) delay += 400_000;
    return delay;
  endfunction

  // xorshift32, the same sequence in every simulator
  bit [31:0] random_state;
  function automatic longint draw(longint range);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return longint'(random_state) % range;
  endfunction

  // from under one cycle to well past the wake-up
  function automatic longint hold_time();
    longint kind = draw(10);
    if (kind < 4) return 64'd1_000_000 + draw(64'd60_000_000);
    if (kind < 7) return 64'd60_000_000 + draw(64'd400_000_000);
    return 64'd750_000_000 + draw(64'd750_000_000);
  endfunction

  initial begin
    longint wait_time;
    int     model_unknown_before;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("edges=%d", edge_target)) edge_target = 300;
    random_state = 32'h2545F491 ^ seed;

    // reset test: outputs known from the first edge in reset
    enable_request = draw(2);
    low_gain_request = draw(2);
    #(CLOCK_PERIOD / 3) rst_n = 0;
    @(posedge clk) model_unknown_before = amplifier.unknown_inputs;
    wait (amplifier.loaded && high_reference.loaded && low_reference.loaded);

    // references read, then reset released away from an edge
    #(CALIBRATION - $time);
    high_level = high_peak;
    low_level = low_peak;
    calibrating = 0;
    $display("reference peaks: high gain %g V, low gain %g V, step %.2f dB",
             high_level, low_level, db_of(high_level / low_level));
    if (high_level <= 0.0 || low_level <= 0.0) fail("reference level zero");
    #(away_from_edge(5_000_000)) rst_n = 1;

    while (request_edges < edge_target) begin
      wait_time = away_from_edge(hold_time());
      #(wait_time);
      case (draw(20))
        0: begin
          // reset in mid-run, from under a cycle to a few cycles
          rst_n = 0;
          resets++;
          #(away_from_edge(64'd2_000_000 + draw(64'd60_000_000))) rst_n = 1;
        end
        1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11: begin
          enable_request = ~enable_request;
          request_edges++;
        end
        default: begin
          low_gain_request = ~low_gain_request;
          request_edges++;
        end
      endcase
    end

    // let the last request settle to ready
    #(away_from_edge(64'd2_000_000_000));
    unknown_outputs += amplifier.unknown_inputs - model_unknown_before;
    $display("request edges %0d, resets %0d, cycles %0d, level checks %0d, off checks %0d, model samples %0d",
             request_edges, resets, cycle_checks, level_checks, off_checks, sample_count);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("done");
    $finish;
  end
endmodule
