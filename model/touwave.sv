// Real-number model of the Touwave LNA for receiver simulations. Each rising
// clock edge takes one input sample, adds the input-referred noise and passes
// it through the gain and first tank, a cubic term, the second tank, the
// coupling high-pass and a Rapp limiter, with one parameter set for high gain
// and one (names prefixed lg_) for low gain, all read from one file at time
// zero. While enable is low the output is zero and the filters are cleared;
// after enable rises the output stays zero for wake_s, and a low_gain change
// takes effect switch_s later with the filter states carried over.
module touwave #(
  parameter     PARAMS = "model/params/tt.txt",
  parameter int SEED   = 1,
  parameter bit NOISE  = 1
) (
  input  logic clk,
  input  real  vin,
  input  logic enable,
  input  logic low_gain,
  output real  vout
);
  timeunit 1fs;
  timeprecision 1fs;

  // One copy for every instance of the same parameters keeps a testbench of
  // many instances quick to compile in Verilator.
  // verilator no_inline_module

  localparam real PI = 3.14159265358979323846;
  localparam int  MODE_NAMES = 11;
  localparam int  NAME_COUNT = 3 + 2 * MODE_NAMES;
  localparam int  SECTIONS = 3;

  // parameter file: the shared names, then each mode's set
  function automatic string mode_name(int index);
    case (index)
      0:  return "gain";
      1:  return "tank1_hz";
      2:  return "tank1_q";
      3:  return "tank2_hz";
      4:  return "tank2_q";
      5:  return "hp_hz";
      6:  return "noise_v_rthz";
      7:  return "comp_hz";
      8:  return "vsat_v";
      9:  return "rapp_p";
      10: return "cubic_per_v2";
      default: return "";
    endcase
  endfunction

  function automatic string param_name(int index);
    if (index == 0) return "fs_hz";
    if (index == 1) return "wake_s";
    if (index == 2) return "switch_s";
    if (index < 3 + MODE_NAMES) return mode_name(index - 3);
    if (index < NAME_COUNT) return {"lg_", mode_name(index - 3 - MODE_NAMES)};
    return "";
  endfunction

  function automatic int param_index(string name);
    for (int i = 0; i < NAME_COUNT; i++)
      if (param_name(i) == name) return i;
    return -1;
  endfunction

  // Character codes, because Icarus reads "\r" as a plain r.
  function automatic bit blank(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // We check the characters ourselves because the $sscanf count for a
  // partial match differs between Icarus and Verilator.
  function automatic bit is_number(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "+" ||
            text[i] == "-" || text[i] == "e" || text[i] == "E")) return 0;
    return 1;
  endfunction

  real value [NAME_COUNT];
  bit  seen [NAME_COUNT];

  function automatic real param(string name);
    return value[param_index(name)];
  endfunction

  task automatic read_params();
    string path = PARAMS;
    string line, text, name, number_text;
    int file, line_number, equals, index;
    real number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "touwave: cannot open parameter file %s", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      text = line;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "#") begin
          if (i == 0) text = "";
          else text = text.substr(0, i - 1);
          break;
        end
      text = trim(text);
      if (text.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "%s:%0d: expected name = value: %s", path, line_number, text);
      name = trim(text.substr(0, equals - 1));
      number_text = trim(text.substr(equals + 1, text.len() - 1));
      if (!is_number(number_text) || $sscanf(number_text, "%f", number) != 1)
        $fatal(1, "%s:%0d: value is not a number: %s", path, line_number, text);

      index = param_index(name);
      if (index < 0) $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
      value[index] = number;
      seen[index] = 1;
    end
    $fclose(file);

    for (int i = 0; i < NAME_COUNT; i++)
      if (!seen[i]) $fatal(1, "%s: %s missing", path, param_name(i));
  endtask

  real fs_hz, wake_s, switch_s;
  int  wake_samples, switch_samples;
  bit  loaded = 0;

  // per mode, index 0 high gain and 1 low gain
  real gain [2], sigma [2], vo [2], cubic [2], cubic_peak [2], rapp_p [2];

  // biquad sections, transposed direct form II; coefficients of section i
  // in mode m at m * SECTIONS + i, states shared by both modes
  real b0 [2 * SECTIONS], b1 [2 * SECTIONS], b2 [2 * SECTIONS], a1 [2 * SECTIONS], a2 [2 * SECTIONS];
  real s1 [SECTIONS], s2 [SECTIONS];

  // BP(s) = (w/Q) s / (s^2 + (w/Q) s + w^2)
  task automatic set_band_pass(int i, real f, real q);
    real w = 2.0 * PI * f;
    real c = w / $tan(w / (2.0 * fs_hz));
    real bw = w / q;
    real a0 = c * c + bw * c + w * w;
    b0[i] = bw * c / a0;
    b1[i] = 0.0;
    b2[i] = -bw * c / a0;
    a1[i] = 2.0 * (w * w - c * c) / a0;
    a2[i] = (c * c - bw * c + w * w) / a0;
  endtask

  // HP(s) = s / (s + w)
  task automatic set_high_pass(int i, real f);
    real w = 2.0 * PI * f;
    real c = w / $tan(w / (2.0 * fs_hz));
    b0[i] = c / (c + w);
    b1[i] = -c / (c + w);
    b2[i] = 0.0;
    a1[i] = (w - c) / (c + w);
    a2[i] = 0.0;
  endtask

  function automatic real section_magnitude(int i, real theta);
    real num_re = b0[i] + b1[i] * $cos(theta) + b2[i] * $cos(2.0 * theta);
    real num_im = -b1[i] * $sin(theta) - b2[i] * $sin(2.0 * theta);
    real den_re = 1.0 + a1[i] * $cos(theta) + a2[i] * $cos(2.0 * theta);
    real den_im = -a1[i] * $sin(theta) - a2[i] * $sin(2.0 * theta);
    return $sqrt((num_re * num_re + num_im * num_im) / (den_re * den_re + den_im * den_im));
  endfunction

  function automatic real section(int mode, int i, real x);
    int k = mode * SECTIONS + i;
    real y = b0[k] * x + s1[i];
    s1[i] = b1[k] * x - a1[k] * y + s2[i];
    s2[i] = b2[k] * x - a2[k] * y;
    return y;
  endfunction

  task automatic clear_states();
    for (int i = 0; i < SECTIONS; i++) begin
      s1[i] = 0.0;
      s2[i] = 0.0;
    end
  endtask

  // noise source, xorshift64* and Box-Muller
  longint unsigned state;

  function automatic real uniform();
    longint unsigned bits;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    bits = (state * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  real spare;
  bit  have_spare = 0;

  function automatic real normal();
    real radius, angle;
    if (have_spare) begin
      have_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    have_spare = 1;
    return radius * $cos(angle);
  endfunction

  function automatic bit finite(real x);
    bit [63:0] bits = $realtobits(x);
    return bits[62:52] != 11'h7ff;
  endfunction

  function automatic real abs_real(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // one mode's filters and nonlinearity from its names (prefix "" or "lg_")
  task automatic set_mode(int mode, string prefix);
    real comp_hz, comp_gain, first_gain, theta;
    int base = mode * SECTIONS;

    gain[mode] = param({prefix, "gain"});
    set_band_pass(base, param({prefix, "tank1_hz"}), param({prefix, "tank1_q"}));
    set_band_pass(base + 1, param({prefix, "tank2_hz"}), param({prefix, "tank2_q"}));
    set_high_pass(base + 2, param({prefix, "hp_hz"}));

    // vsat_v and cubic_per_v2 are referred to the input at comp_hz, so the
    // gain up to each one's place takes it there
    comp_hz = param({prefix, "comp_hz"});
    theta = 2.0 * PI * comp_hz / fs_hz;
    first_gain = abs_real(gain[mode]) * section_magnitude(base, theta);
    comp_gain = first_gain;
    for (int i = 1; i < SECTIONS; i++)
      comp_gain *= section_magnitude(base + i, theta);
    vo[mode] = param({prefix, "vsat_v"}) * comp_gain;
    cubic[mode] = param({prefix, "cubic_per_v2"}) / (first_gain * first_gain);
    cubic_peak[mode] = cubic[mode] < 0.0 ? 1.0 / $sqrt(-3.0 * cubic[mode]) : 0.0;
    rapp_p[mode] = param({prefix, "rapp_p"});
    sigma[mode] = param({prefix, "noise_v_rthz"}) * $sqrt(fs_hz / 2.0);
  endtask

  // start-up
  initial begin
    read_params();
    fs_hz = param("fs_hz");
    wake_s = param("wake_s");
    switch_s = param("switch_s");
    if (wake_s < 0.0 || switch_s < 0.0)
      $fatal(1, "touwave: %s: wake_s and switch_s must not be negative", PARAMS);
    wake_samples = $rtoi(wake_s * fs_hz + 0.5);
    switch_samples = $rtoi(switch_s * fs_hz + 0.5);
    set_mode(0, "");
    set_mode(1, "lg_");
    clear_states();

    // The constant keeps the state nonzero for every SEED.
    state = 64'h9E3779B97F4A7C15 ^ longint'(SEED);
    loaded = 1;
  end

  // Read by testbenches: samples taken with enable or low_gain unknown.
  int unknown_inputs = 0;

  // mode sequencing
  bit on = 0;
  int wake_left = 0;
  int mode = 0, requested = 0;
  int switch_left = 0;

  realtime first_edge;
  int edges;

  // The output is written nonblocking so that blocks sampling vout on the
  // same edge see the previous sample and never race with this one.
  always @(posedge clk) begin
    real u, a, b, v, y;

    if (!loaded) $fatal(1, "touwave: clock edge before the parameters were read");
    if (edges == 0) first_edge = $realtime;
    if (edges == 1 && abs_real(($realtime - first_edge) * 1e-15 * fs_hz - 1.0) > 1e-3)
      $fatal(1, "touwave: clock period %g s, expected 1/fs_hz = %g s",
             ($realtime - first_edge) * 1e-15, 1.0 / fs_hz);
    if (edges < 2) edges++;

    // An unknown pin is taken as off, so the amplifier wakes again once the
    // pins are known.
    if ($isunknown(enable) || $isunknown(low_gain)) begin
      unknown_inputs++;
      on = 0;
      clear_states();
      vout <= 0.0;
    end else if (!enable) begin
      on = 0;
      clear_states();
      vout <= 0.0;
    end else begin
      if (!on) begin
        on = 1;
        wake_left = wake_samples;
        mode = int'(low_gain);
        requested = int'(low_gain);
        switch_left = 0;
      end

      // the old set holds for switch_samples after each low_gain change
      if (int'(low_gain) != requested) begin
        requested = int'(low_gain);
        switch_left = switch_samples;
      end
      if (switch_left > 0) switch_left--;
      else mode = requested;

      if (wake_left > 0) begin
        wake_left--;
        vout <= 0.0;
      end else begin
        u = vin;
        if (NOISE) u += sigma[mode] * normal();

        // The cubic term sits after the first tank, so that its intercept
        // follows the tank across the band as the transistors' does.
        a = gain[mode] * section(mode, 0, u);

        // a compressive cubic term is held at its peak, so the curve never folds back
        if (cubic[mode] < 0.0 && a > cubic_peak[mode]) a = cubic_peak[mode];
        if (cubic[mode] < 0.0 && a < -cubic_peak[mode]) a = -cubic_peak[mode];
        b = a * (1.0 + cubic[mode] * a * a);

        v = section(mode, 2, section(mode, 1, b));
        y = v / $pow(1.0 + $pow((v / vo[mode]) * (v / vo[mode]), rapp_p[mode]), 1.0 / (2.0 * rapp_p[mode]));

        if (!finite(y)) $fatal(1, "touwave: output %g at %t", y, $realtime);
        vout <= y;
      end
    end
  end
endmodule
