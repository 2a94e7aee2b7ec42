// Real-number model of the adfbamp unity-gain buffer.
`timescale 1ns / 1ps

module adfbamp (
  input  real inp,
  input  real inn,
  output real out
);

  // A 1 ns step is small against the highest pole, the pair's upper one at 4.6 to 6.1 MHz over corners (w STEP under 0.04).
  localparam real STEP = 1e-9;  // s
  localparam real PI = 3.141592653589793;
  localparam real STEP_LIMIT = 0.5;  // largest w0 STEP accepted

  // PARAMETERS
  real a0, fp1, f0, q, fz, tau_ff, gm1, ilim, vsf, isink, irise, cload, cout, vdd;
  real wp1, w0, wz;
  real fall, rise;  // out' limits, V/s

  // STATE
  real miller;       // x1
  real miller_rate;  // x1'
  real zero;         // xz
  real slope;        // out'
  real drive_last, zero_last, inp_last;
  bit  started;

  // PARAMETER FILE

  function automatic bit known(input string key);
    case (key)
      "a0", "fp1", "f0", "q", "fz", "tau_ff", "gm1", "ilim", "vsf", "isink", "irise", "cload", "cout",
      "vdd": return 1;
      default: return 0;
    endcase
  endfunction

  function automatic real take(input string path, ref real values[string], input string key);
    real value;

    if (!values.exists(key)) $fatal(1, "adfbamp: %s has no %s", path, key);
    value = values[key];
    if (!(value - value == 0.0)) $fatal(1, "adfbamp: %s: %s is not finite", path, key);
    if (!(value > 0.0)) $fatal(1, "adfbamp: %s: %s = %g must be positive", path, key, value);
    return value;
  endfunction

  task automatic load(input string path);
    int file;
    int row = 0;
    string line, key, text;
    real value;
    real values[string];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "adfbamp: cannot open parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      row++;
      case (adfbamp_text::split(line, key, text))
        0: continue;
        2: ;
        default: if (key.getc(0) != "#") $fatal(1, "adfbamp: %s:%0d: expected 'key value'", path, row);
      endcase
      if (key.getc(0) == "#") continue;
      if (!known(key)) $fatal(1, "adfbamp: %s:%0d: unknown key %s", path, row, key);
      if (values.exists(key)) $fatal(1, "adfbamp: %s:%0d: %s given twice", path, row, key);
      if (!adfbamp_text::number(text, value)) $fatal(1, "adfbamp: %s:%0d: %s is not a number", path, row, text);
      values[key] = value;
    end
    $fclose(file);

    a0 = take(path, values, "a0");
    fp1 = take(path, values, "fp1");
    f0 = take(path, values, "f0");
    q = take(path, values, "q");
    fz = take(path, values, "fz");
    tau_ff = take(path, values, "tau_ff");
    gm1 = take(path, values, "gm1");
    ilim = take(path, values, "ilim");
    vsf = take(path, values, "vsf");
    isink = take(path, values, "isink");
    irise = take(path, values, "irise");
    cload = take(path, values, "cload");
    cout = take(path, values, "cout");
    vdd = take(path, values, "vdd");
    if (!(a0 > 1.0)) $fatal(1, "adfbamp: %s: a0 = %g must exceed 1", path, a0);
    if (!(q < 50.0)) $fatal(1, "adfbamp: %s: q = %g must be under 50", path, q);

    wp1 = 2.0 * PI * fp1;
    w0 = 2.0 * PI * f0;
    wz = 2.0 * PI * fz;
    fall = isink / (cload + cout);
    rise = irise / (cload + cout);

    // The trapezoidal rule stays stable past this limit, but no longer accurate.
    if (!(w0 * STEP < STEP_LIMIT))
      $fatal(1, "adfbamp: %s: f0 = %g Hz is too high for a %g s step", path, f0, STEP);
  endtask

  // ONE STEP
  // Every state is advanced by the trapezoidal rule, then held within its limits. The rule moves the
  // loop phase at 1 MHz by under 0.001 deg, where a forward step would lag by about 0.5 deg.
  task automatic advance();
    real error, pair, drive, swing, feedforward, gain, next_slope, next_out;

    // STAGE 1 PAIR
    error = inp - inn;
    pair = ilim * $tanh(gm1 * error / ilim);  // i1
    drive = a0 * pair / gm1;

    // Inputs are taken as held before the first step.
    if (!started) begin
      drive_last = drive;
      inp_last = inp;
      started = 1;
    end

    // BLOCK FEEDFORWARD
    // d inp/dt from the last two samples is the mean over the step, so iff enters the pole's update whole.
    swing = $tanh((0.5 * (inp + inp_last) - out) / vsf);
    feedforward = gm1 * tau_ff * (inp - inp_last) / STEP * (1.0 - swing * swing);  // iff

    // DOMINANT POLE
    gain = wp1 * STEP;
    miller = ((1.0 - 0.5 * gain) * miller + 0.5 * gain * (drive + drive_last)
              + gain * a0 * feedforward / gm1) / (1.0 + 0.5 * gain);
    if (miller > vdd) miller = vdd;
    if (miller < 0.0) miller = 0.0;
    miller_rate = wp1 * (drive + a0 * feedforward / gm1 - miller);
    if ((miller >= vdd && miller_rate > 0.0) || (miller <= 0.0 && miller_rate < 0.0)) miller_rate = 0.0;

    // RIGHT-HALF-PLANE ZERO
    zero = miller - miller_rate / wz;

    // NON-DOMINANT PAIR
    next_slope = slope + STEP * (w0 * w0 * (0.5 * (zero + zero_last) - out - 0.5 * STEP * slope)
                                 - w0 / q * slope)
                 / (1.0 + 0.5 * STEP * w0 / q + 0.25 * STEP * STEP * w0 * w0);

    // SLEW AND RAILS
    if (next_slope > rise) next_slope = rise;
    if (next_slope < -fall) next_slope = -fall;
    next_out = out + 0.5 * STEP * (slope + next_slope);
    if (next_out >= vdd) begin
      next_out = vdd;
      if (next_slope > 0.0) next_slope = 0.0;
    end
    if (next_out <= 0.0) begin
      next_out = 0.0;
      if (next_slope < 0.0) next_slope = 0.0;
    end

    out = next_out;
    slope = next_slope;
    drive_last = drive;
    zero_last = zero;
    inp_last = inp;
  endtask

  // TIME
  initial begin
    string path;

    out = 0.0;
    miller = 0.0;
    slope = 0.0;
    zero_last = 0.0;
    started = 0;
    if (!$value$plusargs("adfbamp_params=%s", path)) $fatal(1, "adfbamp: no +adfbamp_params=PATH");
    load(path);
    forever begin
      #(STEP * 1s);
      advance();
    end
  end

endmodule
