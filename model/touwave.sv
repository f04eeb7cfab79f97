// Real-number model of the Touwave LNA for receiver simulations. Each rising
// clock edge takes one input sample, adds the input-referred noise and filters
// it through the gain and the first tank, a cubic term, then the second tank
// and the coupling high-pass, each filter a bilinear section prewarped at its
// own frequency. A Rapp curve limits the output, and every value comes from a
// parameter file read at time zero.
module touwave #(
  parameter     PARAMS = "model/params/tt.txt",
  parameter int SEED   = 1,
  parameter bit NOISE  = 1
) (
  input  logic clk,
  input  real  vin,
  output real  vout
);
  timeunit 1fs;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam int  NAME_COUNT = 12;
  localparam int  SECTIONS = 3;

  // parameter file
  function automatic string param_name(int index);
    case (index)
      0:  return "fs_hz";
      1:  return "gain";
      2:  return "tank1_hz";
      3:  return "tank1_q";
      4:  return "tank2_hz";
      5:  return "tank2_q";
      6:  return "hp_hz";
      7:  return "noise_v_rthz";
      8:  return "comp_hz";
      9:  return "vsat_v";
      10: return "rapp_p";
      11: return "cubic_per_v2";
      default: return "";
    endcase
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

  real fs_hz, gain, tank1_hz, tank1_q, tank2_hz, tank2_q, hp_hz;
  real noise_v_rthz, comp_hz, vsat_v, rapp_p, cubic_per_v2;
  real sigma, vo, cubic, cubic_peak, comp_gain, first_gain;
  bit  loaded = 0;

  // biquad sections, transposed direct form II
  real b0 [SECTIONS], b1 [SECTIONS], b2 [SECTIONS], a1 [SECTIONS], a2 [SECTIONS];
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

  function automatic real section(int i, real x);
    real y = b0[i] * x + s1[i];
    s1[i] = b1[i] * x - a1[i] * y + s2[i];
    s2[i] = b2[i] * x - a2[i] * y;
    return y;
  endfunction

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

  // start-up
  initial begin
    read_params();
    fs_hz        = param("fs_hz");
    gain         = param("gain");
    tank1_hz     = param("tank1_hz");
    tank1_q      = param("tank1_q");
    tank2_hz     = param("tank2_hz");
    tank2_q      = param("tank2_q");
    hp_hz        = param("hp_hz");
    noise_v_rthz = param("noise_v_rthz");
    comp_hz      = param("comp_hz");
    vsat_v       = param("vsat_v");
    rapp_p       = param("rapp_p");
    cubic_per_v2 = param("cubic_per_v2");

    set_band_pass(0, tank1_hz, tank1_q);
    set_band_pass(1, tank2_hz, tank2_q);
    set_high_pass(2, hp_hz);

    // vsat_v and cubic_per_v2 are referred to the input at comp_hz, so the
    // gain up to each one's place takes it there
    first_gain = abs_real(gain) * section_magnitude(0, 2.0 * PI * comp_hz / fs_hz);
    comp_gain = first_gain;
    for (int i = 1; i < SECTIONS; i++)
      comp_gain *= section_magnitude(i, 2.0 * PI * comp_hz / fs_hz);
    vo = vsat_v * comp_gain;
    cubic = cubic_per_v2 / (first_gain * first_gain);
    cubic_peak = cubic < 0.0 ? 1.0 / $sqrt(-3.0 * cubic) : 0.0;
    sigma = noise_v_rthz * $sqrt(fs_hz / 2.0);

    // The constant keeps the state nonzero for every SEED.
    state = 64'h9E3779B97F4A7C15 ^ longint'(SEED);
    loaded = 1;
  end

  // one sample per rising edge
  realtime first_edge;
  int edges;

  function automatic real abs_real(real x);
    return x < 0.0 ? -x : x;
  endfunction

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

    u = vin;
    if (NOISE) u += sigma * normal();

    // The cubic term sits after the first tank, so that its intercept follows
    // the tank across the band as the transistors' does.
    a = gain * section(0, u);

    // a compressive cubic term is held at its peak, so the curve never folds back
    if (cubic < 0.0 && a > cubic_peak) a = cubic_peak;
    if (cubic < 0.0 && a < -cubic_peak) a = -cubic_peak;
    b = a * (1.0 + cubic * a * a);

    v = section(2, section(1, b));
    y = v / $pow(1.0 + $pow((v / vo) * (v / vo), rapp_p), 1.0 / (2.0 * rapp_p));

    if (!finite(y)) $fatal(1, "touwave: output %g at %t", y, $realtime);
    vout <= y;
  end
endmodule
