`timescale 1s / 1fs

// Parameters, random sequences and the closed-form integrator shared by the model's blocks.
package readout_model_pkg;

  // parameter file
  localparam int ParameterCount = 31;
  localparam string ParameterNames[ParameterCount] = '{
      "temp_c", "vdd", "gm", "gm_lag", "cin", "rout", "gm_aux", "dac_lsb", "dac_zero_search",
      "dac_zero", "dac_ripple_gain", "ch1_charge", "int_gain", "int_gbw", "c_int", "int_swing",
      "c_sense", "c_fast", "c_int2", "rip_gain", "rip_offset", "ch3_charge", "sum_leak",
      "rip_swing", "cmp_offset", "cmp_noise", "noise_white", "noise_flicker", "drive_delay",
      "chopper_delay", "chopper_cross"
  };

  real temp_c, vdd;
  real gm, gm_lag, cin, rout, gm_aux;
  real dac_lsb, dac_zero_search, dac_zero, dac_ripple_gain;
  real ch1_charge;
  real int_gain, int_gbw, c_int, int_swing;
  real c_sense, c_fast, c_int2, rip_gain, rip_offset, ch3_charge, sum_leak, rip_swing;
  real cmp_offset, cmp_noise;
  real noise_white, noise_flicker;
  real drive_delay, chopper_delay, chopper_cross;

  // bench settings, from plusargs
  real r_source = 10.0e3;
  real spacing = 24.0e-6;
  real f_drive = 30.0e3;
  bit noise_on = 1'b0;
  longint unsigned seed = 64'd1;

  bit loaded = 1'b0;

  localparam real Pi = 3.14159265358979323846;
  localparam real Boltzmann = 1.380649e-23;

  // parsing
  function automatic bit is_blank(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_blank(text[first])) first++;
    while (last >= first && is_blank(text[last])) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A plain decimal number with an optional exponent, as Python's float() and C's strtod
  // read it. Anything else (units, trailing text, nan) is refused.
  function automatic bit is_number(string text);
    int index = 0;
    int digits = 0;
    int length = text.len();
    if (index < length && (text[index] == "+" || text[index] == "-")) index++;
    while (index < length && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < length && text[index] == ".") begin
      index++;
      while (index < length && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (index < length && (text[index] == "e" || text[index] == "E")) begin
      index++;
      digits = 0;
      if (index < length && (text[index] == "+" || text[index] == "-")) index++;
      while (index < length && is_digit(text[index])) begin
        index++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return index == length;
  endfunction

  function automatic bit is_parameter(string name);
    foreach (ParameterNames[index]) if (ParameterNames[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic read_parameter_file(string path, output real values[string]);
    int handle;
    int line_number = 0;
    string line, name, text;
    int equals;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model parameters: cannot open %s", path);
    while ($fgets(line, handle) != 0) begin
      line_number++;
      line = trim(line);
      if (line.len() == 0 || line[0] == "#") continue;
      equals = -1;
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "=") begin
          equals = index;
          break;
        end
      if (equals <= 0) $fatal(1, "model parameters: %s:%0d: not a name = value line", path, line_number);
      name = trim(line.substr(0, equals - 1));
      text = equals + 1 < line.len() ? trim(line.substr(equals + 1, line.len() - 1)) : "";
      if (!is_parameter(name)) $fatal(1, "model parameters: %s:%0d: unknown name %s", path, line_number, name);
      if (values.exists(name)) $fatal(1, "model parameters: %s:%0d: %s given twice", path, line_number, name);
      if (!is_number(text)) $fatal(1, "model parameters: %s:%0d: %s is not a number: %s", path, line_number, name, text);
      values[name] = text.atoreal();
    end
    $fclose(handle);
    foreach (ParameterNames[index])
      if (!values.exists(ParameterNames[index])) $fatal(1, "model parameters: %s: %s is missing", path, ParameterNames[index]);
  endtask

  task automatic require_positive(string name, real value);
    if (!(value > 0.0)) $fatal(1, "model parameters: %s must be positive, is %g", name, value);
  endtask

  task automatic require_not_negative(string name, real value);
    if (value < 0.0) $fatal(1, "model parameters: %s must not be negative, is %g", name, value);
  endtask

  // Reads +params=FILE once; later calls return at once.
  task automatic load_parameters();
    string path;
    real values[string];
    real setting;
    longint unsigned number;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    read_parameter_file(path, values);
    temp_c = values["temp_c"];
    vdd = values["vdd"];
    gm = values["gm"];
    gm_lag = values["gm_lag"];
    cin = values["cin"];
    rout = values["rout"];
    gm_aux = values["gm_aux"];
    dac_lsb = values["dac_lsb"];
    dac_zero_search = values["dac_zero_search"];
    dac_zero = values["dac_zero"];
    dac_ripple_gain = values["dac_ripple_gain"];
    ch1_charge = values["ch1_charge"];
    int_gain = values["int_gain"];
    int_gbw = values["int_gbw"];
    c_int = values["c_int"];
    int_swing = values["int_swing"];
    c_sense = values["c_sense"];
    c_fast = values["c_fast"];
    c_int2 = values["c_int2"];
    rip_gain = values["rip_gain"];
    rip_offset = values["rip_offset"];
    ch3_charge = values["ch3_charge"];
    sum_leak = values["sum_leak"];
    rip_swing = values["rip_swing"];
    cmp_offset = values["cmp_offset"];
    cmp_noise = values["cmp_noise"];
    noise_white = values["noise_white"];
    noise_flicker = values["noise_flicker"];
    drive_delay = values["drive_delay"];
    chopper_delay = values["chopper_delay"];
    chopper_cross = values["chopper_cross"];

    // values the equations divide by or take a root of
    require_positive("rout", rout);
    require_positive("int_gain", int_gain);
    require_positive("int_gbw", int_gbw);
    require_positive("c_int", c_int);
    require_positive("int_swing", int_swing);
    require_positive("c_int2", c_int2);
    require_positive("rip_gain", rip_gain);
    require_positive("rip_swing", rip_swing);
    require_not_negative("cin", cin);
    require_not_negative("c_sense", c_sense);
    require_not_negative("c_fast", c_fast);
    require_not_negative("cmp_noise", cmp_noise);
    require_not_negative("noise_white", noise_white);
    require_not_negative("noise_flicker", noise_flicker);
    require_not_negative("drive_delay", drive_delay);
    if (chopper_delay - 0.5 * (chopper_cross < 0.0 ? -chopper_cross : chopper_cross) < 0.0)
      $fatal(1, "model parameters: chopper_delay %g is shorter than half of chopper_cross %g", chopper_delay, chopper_cross);
    if (temp_c < -273.15) $fatal(1, "model parameters: temp_c %g is below absolute zero", temp_c);

    if ($value$plusargs("r_source=%g", setting)) r_source = setting;
    if ($value$plusargs("spacing=%g", setting)) spacing = setting;
    if ($value$plusargs("f_drive=%g", setting)) f_drive = setting;
    if ($value$plusargs("noise=%d", number)) noise_on = number != 0;
    if ($value$plusargs("seed=%d", number)) seed = number;
    require_not_negative("r_source", r_source);
    require_positive("f_drive", f_drive);
    loaded = 1'b1;
  endtask

  // filter phase, s sqrt(pi f / D) with D = 0.86 cm2/s (T / 300.15 K)^-1.8
  function automatic real filter_phase_rad();
    real diffusivity = 0.86e-4 * $pow((temp_c + 273.15) / 300.15, -1.8);
    return spacing * $sqrt(Pi * f_drive / diffusivity);
  endfunction

  // random sequences
  // splitmix64 for the uniform numbers, the polar method for the normal ones. Each noise source
  // owns a generator seeded from the run's seed and its own stream number.
  function automatic longint unsigned next_random(inout longint unsigned state);
    longint unsigned mixed;
    state = state + 64'h9E3779B97F4A7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic longint unsigned stream_state(int stream);
    longint unsigned state = seed ^ (64'(stream) * 64'hD1B54A32D192ED03);
    return next_random(state);
  endfunction

  function automatic real uniform(inout longint unsigned state);
    return (real'(next_random(state) >> 11) + 0.5) * (1.0 / 9007199254740992.0);
  endfunction

  // Marsaglia's polar form of Box-Muller: two normal numbers a pair, no trigonometry
  function automatic real normal(inout longint unsigned state, inout bit has_spare, inout real spare);
    real first, second, radius, scale;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    do begin
      first = 2.0 * uniform(state) - 1.0;
      second = 2.0 * uniform(state) - 1.0;
      radius = first * first + second * second;
    end while (radius >= 1.0 || radius == 0.0);
    scale = $sqrt(-2.0 * $ln(radius) / radius);
    spare = second * scale;
    has_spare = 1'b1;
    return first * scale;
  endfunction

  // 1 - exp(-x), accurate for small x
  function automatic real one_minus_exp(real x);
    if (x < 1.0e-4) return x * (1.0 - x * (0.5 - x / 6.0));
    return 1.0 - $exp(-x);
  endfunction

  // choppers
  // Both gates on short the two paths, so no differential current passes. Both gates off
  // leave the current on the switch nodes until the next gate turns on, which is the
  // opposite of the last one, so that charge leaves with the next sign.
  function automatic real chopper_sign(logic straight, logic crossed, real last_sign);
    if (straight && !crossed) return 1.0;
    if (crossed && !straight) return -1.0;
    if (straight && crossed) return 0.0;
    return -last_sign;
  endfunction

  // integrator segment
  // The integrator publishes its state at its last event and the chopped current that holds
  // until the next one, so every block that reads its output evaluates it in closed form at
  // its own time, whatever order the blocks run in at one instant. The current is
  // i(t) = dc + Re[(re + j im) exp(j w t)], and the signal part is the phasor term alone.
  localparam int SegTime = 0;
  localparam int SegCharge = 1;
  localparam int SegSignal = 2;
  localparam int SegBefore = 3;
  localparam int SegSignalBefore = 4;
  localparam int SegDc = 5;
  localparam int SegRe = 6;
  localparam int SegIm = 7;
  localparam int SegCos = 8;
  localparam int SegSin = 9;
  localparam int SegSize = 10;

  function automatic real omega();
    return 2.0 * Pi * f_drive;
  endfunction

  function automatic real leak_rate();
    return 1.0 / (int_gain * rout * c_int);
  endfunction

  function automatic real charge_limit();
    return int_swing * c_int * (1.0 + 1.0 / int_gain);
  endfunction

  function automatic real clip(real value, real limit);
    return value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  // Charges (total and signal part) and currents at time t from the segment. The leak
  // through int_gain x rout acts on both parts, and only the total clips.
  function automatic void advance(input real segment[SegSize], input real t, output real charge,
                                  output real signal, output real current, output real signal_current);
    real span = t - segment[SegTime];
    real rate = leak_rate();
    real w = omega();
    real decay = $exp(-rate * span);
    real held = rate * span < 1.0e-6 ? span * (1.0 - 0.5 * rate * span) : one_minus_exp(rate * span) / rate;
    real cos_now = $cos(w * t);
    real sin_now = $sin(w * t);
    real step_re = cos_now - decay * segment[SegCos];
    real step_im = sin_now - decay * segment[SegSin];
    real scale = 1.0 / (rate * rate + w * w);
    real ratio_re = (step_re * rate + step_im * w) * scale;
    real ratio_im = (step_im * rate - step_re * w) * scale;
    real phasor_part = segment[SegRe] * ratio_re - segment[SegIm] * ratio_im;
    signal = segment[SegSignal] * decay + phasor_part;
    charge = clip(segment[SegCharge] * decay + segment[SegDc] * held + phasor_part, charge_limit());
    signal_current = segment[SegRe] * cos_now - segment[SegIm] * sin_now;
    current = segment[SegDc] + signal_current;
  endfunction

  // The output lags the charge by the OTA's closed-loop time constant, taken as the
  // charge less tau times the current.
  function automatic real output_voltage(real charge, real current);
    return (charge - current / (2.0 * Pi * int_gbw)) / (c_int * (1.0 + 1.0 / int_gain));
  endfunction

  // integrator output (outp - outn) at t, just before any step of an event at t
  function automatic real integrator_output(input real segment[SegSize], input real t);
    real charge, signal, current, signal_current;
    if (t <= segment[SegTime]) return segment[SegBefore];
    advance(segment, t, charge, signal, current, signal_current);
    return clip(output_voltage(charge, current), int_swing);
  endfunction

  // whether the charge sits at its limit, that is, the output at int_swing
  function automatic bit integrator_clipped(input real segment[SegSize], input real t);
    real charge, signal, current, signal_current;
    if (t <= segment[SegTime]) charge = segment[SegCharge];
    else advance(segment, t, charge, signal, current, signal_current);
    return (charge < 0.0 ? -charge : charge) >= charge_limit() * (1.0 - 1.0e-12);
  endfunction

  // the part of the output that the filter signal makes
  function automatic real integrator_signal_output(input real segment[SegSize], input real t);
    real charge, signal, current, signal_current;
    if (t <= segment[SegTime]) return segment[SegSignalBefore];
    advance(segment, t, charge, signal, current, signal_current);
    return output_voltage(signal, signal_current);
  endfunction

endpackage
