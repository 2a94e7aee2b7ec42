// Real-number model of the adfbamp unity-gain buffer in both load ranges.
`timescale 1ns / 1ps

module adfbamp #(
  parameter real CLOAD = 100e-12,  // F, load on out; +adfbamp_cload overrides it
  parameter real RSOURCE = 10e3,  // Ohm, source behind inp; +adfbamp_rsource overrides it
  parameter real ILOAD = 0.0  // A, drawn from out; +adfbamp_iload overrides it
) (
  input  real  inp,
  input  real  inn,
  input  logic heavy,
  output real  out
);

  // Backward Euler at 1 ns lags each pole by w STEP / 2, 0.05 deg at a 300 kHz crossing, and stays
  // stable on the fast nodes (nr at about 30 MHz).
  localparam real STEP = 1e-9;  // s
  localparam real LOAD_MIN = 80e-12;  // F
  localparam real LOAD_MAX = 1e-9;  // F
  localparam int N = 5;
  localparam int V1 = 0, V2 = 1, OUT = 2, VF = 3, NR = 4;

  // PARAMETERS, ONE SET A RANGE
  real cload, rsource, iload;
  real vdd[2], vin[2], op[2][N];
  real r_lpf[2], c_lpf[2];  // input low-pass ahead of both pairs
  real gm1[2], tau1p[2], tau1n[2], theta1p[2], theta1n[2];  // stage 1, a pole and a zero an input
  real lag1p[2], lag1n[2];  // stage 1's second pole an input, 0 s where there is none
  real ilim_up[2], ilim_down[2], vsf[2];  // stage 1's limits into and out of v1
  real gm2[2];
  real gb[2], irep_up[2], irep_down[2];
  real ga_p[2], ga_n[2];

  // Class-AB output: M8, the sink behind its control's lag, and the clamps into v1 and v2
  real iq[2], gm8[2], m8_slope[2], m8_specific[2], m8_pinch[2], rho[2], tau_sink[2];
  real ifloor[2], ipeak[2], iknee[2], knee_power[2];
  real ideep[2], ideep_on[2], deep_power[2];  // deep boost, 0 A where there is none
  real ifeed[2], ifeed_on[2], feed_power[2];
  real ipull[2], ipull_on[2], pull_power[2];
  real iceil[2], iceil_raised[2], gceil[2];
  real track_gain[2], track_tau[2], track_cut[2];  // tracking ceiling on M8's average
  real timer_hold[2], timer_on[2], timer_full[2], timer_top[2];

  // Network of each range, C/STEP + G with the load, and its inverse
  real conductance[2][N][N], capacitance[2][N][N], inverse[2][N][N];

  // STATE
  real node[N];  // deviation of each node from its range's operating point, V
  real ni;  // input behind the low-pass, V
  real mirror_p, mirror_n;  // each input behind stage 1's pole, V
  real second_p, second_n;  // each input behind stage 1's second pole, V
  real sink, sink_target;  // class-AB sink current and its law's value in the step before, A
  real timer;  // stage 2's ceiling timer, as the time its leak takes to empty it, s
  real m8_average;  // M8's current low-passed for the tracking ceiling, A
  int  range;
  bit  started;

  // PARAMETER FILE

  function automatic bit known(input string key);
    case (key)
      "heavy", "vdd", "vin", "op_v1", "op_v2", "op_out", "op_vf", "op_nr", "gm1", "tau1p", "tau1n",
      "theta1p", "theta1n", "lag1p", "lag1n", "ilim_up", "ilim_down", "vsf", "g_v1", "c_v1", "cc",
      "gm2", "tau2",
      "cgd2", "g_v2", "c_v2", "gm3", "tau3", "cgd3", "g_out", "c_out", "iq", "gm8", "m8_slope",
      "ifloor", "ipeak", "iknee", "ifeed", "ifeed_on", "ipull", "iceil", "iceil_raised", "gceil",
      "timer_hold", "timer_on", "timer_full", "timer_top",
      "irep_up", "irep_down", "ga_p", "ga_n", "gb", "g_nr", "c_nr", "gf",
      "g_vf", "c_vf", "r_lpf", "c_lpf", "knee_power", "feed_power", "ideep", "ideep_on",
      "deep_power", "ipull_on", "pull_power", "track_gain", "track_tau", "track_cut": return 1;
      default: return 0;
    endcase
  endfunction

  function automatic real take(input string path, ref real values[string], input string key,
                               input bit positive);
    real value;

    if (!values.exists(key)) $fatal(1, "adfbamp: %s has no %s", path, key);
    value = values[key];
    if (!(value - value == 0.0)) $fatal(1, "adfbamp: %s: %s is not finite", path, key);
    if (positive && !(value > 0.0)) $fatal(1, "adfbamp: %s: %s = %g must be positive", path, key, value);
    if (!positive && value < 0.0 && key.substr(0, 2) != "tau" && key.substr(0, 4) != "theta")
      $fatal(1, "adfbamp: %s: %s = %g must not be negative", path, key, value);
    return value;
  endfunction

  task automatic read_values(input string path, ref real values[string]);
    int file;
    int row = 0;
    string line, key, text;
    real value;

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
  endtask

  task automatic stamp_capacitor(input int r, input int a, input int b, input real value);
    capacitance[r][a][a] += value;
    capacitance[r][b][b] += value;
    capacitance[r][a][b] -= value;
    capacitance[r][b][a] -= value;
  endtask

  task automatic load(input int r, input string path);
    real values[string];
    string names[N] = '{"v1", "v2", "out", "vf", "nr"};
    real gm_tau2;

    read_values(path, values);
    if (!values.exists("heavy")) $fatal(1, "adfbamp: %s has no heavy", path);
    if (values["heavy"] != real'(r))
      $fatal(1, "adfbamp: %s holds the %s range's parameters, given for the %s range", path,
             values["heavy"] == 1.0 ? "heavy" : "light", r == 1 ? "heavy" : "light");

    vdd[r] = take(path, values, "vdd", 1);
    vin[r] = take(path, values, "vin", 1);
    for (int k = 0; k < N; k++) op[r][k] = take(path, values, {"op_", names[k]}, 0);
    gm1[r] = take(path, values, "gm1", 1);
    tau1p[r] = take(path, values, "tau1p", 0);
    tau1n[r] = take(path, values, "tau1n", 0);
    theta1p[r] = take(path, values, "theta1p", 0);
    theta1n[r] = take(path, values, "theta1n", 0);
    lag1p[r] = take(path, values, "lag1p", 0);
    lag1n[r] = take(path, values, "lag1n", 0);
    ilim_up[r] = take(path, values, "ilim_up", 1);
    ilim_down[r] = take(path, values, "ilim_down", 1);
    vsf[r] = take(path, values, "vsf", 1);
    gm2[r] = take(path, values, "gm2", 1);
    irep_up[r] = take(path, values, "irep_up", 1);
    irep_down[r] = take(path, values, "irep_down", 1);
    ga_p[r] = take(path, values, "ga_p", 1);
    ga_n[r] = take(path, values, "ga_n", 1);
    r_lpf[r] = take(path, values, "r_lpf", 1);
    c_lpf[r] = take(path, values, "c_lpf", 1);
    if (tau1p[r] <= 0.0 || tau1n[r] <= 0.0)
      $fatal(1, "adfbamp: %s: stage 1's lags must be positive", path);
    load_class_ab(r, path, values);

    // NETWORK
    // Stage 1's pair, stage 3 and the clamps enter each step as currents, so that their limits and
    // the class-AB law hold, and so does the part of the block pair's current beyond its limit.
    // Everything else is linear.
    for (int a = 0; a < N; a++)
      for (int b = 0; b < N; b++) begin
        conductance[r][a][b] = 0.0;
        capacitance[r][a][b] = 0.0;
      end
    for (int k = 0; k < N; k++) begin
      conductance[r][k][k] = take(path, values, {"g_", names[k]}, 1);
      capacitance[r][k][k] = take(path, values, {"c_", names[k]}, 0);
    end
    stamp_capacitor(r, V1, VF, take(path, values, "cc", 1));  // MOSCAP
    stamp_capacitor(r, V1, V2, take(path, values, "cgd2", 0));
    stamp_capacitor(r, V2, OUT, take(path, values, "cgd3", 0));
    capacitance[r][OUT][OUT] += cload;

    // Stage 2, with its small lag
    gm_tau2 = gm2[r] * take(path, values, "tau2", 0);
    conductance[r][V2][V1] += gm2[r];
    capacitance[r][V2][V1] -= gm_tau2;

    // Feedback block: its pair on out and M8's replica into nr, nr's mirror into vf
    gb[r] = take(path, values, "gb", 1);
    conductance[r][NR][OUT] -= ga_n[r];
    conductance[r][NR][V2] += gb[r];
    conductance[r][VF][NR] += take(path, values, "gf", 1);

    invert(r);
  endtask

  // Stage 3's gm is M8's and the sink's, and its lag at low frequency is the sink's pole:
  // gm3 (1 - s tau3) = gm8 + (gm3 - gm8) / (1 + s tau_sink) to first order in s.
  task automatic load_class_ab(input int r, input string path, ref real values[string]);
    real gm3, tau3;

    gm3 = take(path, values, "gm3", 1);
    tau3 = take(path, values, "tau3", 0);
    gm8[r] = take(path, values, "gm8", 1);
    if (!(gm8[r] < gm3))
      $fatal(1, "adfbamp: %s: gm8 = %g must be below gm3 = %g", path, gm8[r], gm3);
    rho[r] = gm3 / gm8[r] - 1.0;
    tau_sink[r] = gm3 * tau3 / (gm3 - gm8[r]);
    if (tau_sink[r] < 0.0)
      $fatal(1, "adfbamp: %s: the class-AB control's lag must not be negative", path);

    iq[r] = take(path, values, "iq", 1);
    m8_slope[r] = take(path, values, "m8_slope", 1);
    m8_law(r, path);
    ifloor[r] = take(path, values, "ifloor", 1);
    ipeak[r] = take(path, values, "ipeak", 1);
    iknee[r] = take(path, values, "iknee", 1);
    knee_power[r] = take(path, values, "knee_power", 1);
    ideep[r] = take(path, values, "ideep", 0);
    ideep_on[r] = take(path, values, "ideep_on", 1);
    deep_power[r] = take(path, values, "deep_power", 1);
    ifeed[r] = take(path, values, "ifeed", 1);
    ifeed_on[r] = take(path, values, "ifeed_on", 1);
    feed_power[r] = take(path, values, "feed_power", 1);
    ipull[r] = take(path, values, "ipull", 1);
    ipull_on[r] = take(path, values, "ipull_on", 1);
    pull_power[r] = take(path, values, "pull_power", 1);
    iceil[r] = take(path, values, "iceil", 1);
    iceil_raised[r] = take(path, values, "iceil_raised", 1);
    gceil[r] = take(path, values, "gceil", 1);
    timer_hold[r] = take(path, values, "timer_hold", 1);
    timer_on[r] = take(path, values, "timer_on", 1);
    timer_full[r] = take(path, values, "timer_full", 1);
    timer_top[r] = take(path, values, "timer_top", 1);
    track_gain[r] = take(path, values, "track_gain", 1);
    track_tau[r] = take(path, values, "track_tau", 1);
    track_cut[r] = take(path, values, "track_cut", 1);
    if (!(ifloor[r] < iq[r])) $fatal(1, "adfbamp: %s: the sink's floor must lie below iq", path);
    if (!(ipeak[r] > (1.0 + rho[r]) * iq[r] + ideep[r]))
      $fatal(1, "adfbamp: %s: the peak sink must exceed the subtraction's %g A with M8 off and the deep boost's %g A",
             path, (1.0 + rho[r]) * iq[r], ideep[r]);
    if (!(iknee[r] < iq[r] && ifeed_on[r] < iq[r] && ipull_on[r] < iq[r]))
      $fatal(1, "adfbamp: %s: the knee, the falling clamp and the pull must start below iq", path);
    if (!(ideep_on[r] <= iknee[r]))
      $fatal(1, "adfbamp: %s: the deep boost must start at or below the knee", path);
    if (!(iq[r] < iceil[r] && iceil[r] <= iceil_raised[r]))
      $fatal(1, "adfbamp: %s: the ceilings must lie above iq, the raised one at or above the other",
             path);
    if (!(track_gain[r] > 1.0))
      $fatal(1, "adfbamp: %s: track_gain = %g must exceed 1, or the rising clamp acts at DC", path,
             track_gain[r]);
    if (!(timer_on[r] < timer_full[r] && timer_full[r] < timer_top[r]))
      $fatal(1, "adfbamp: %s: the timer's levels must rise from timer_on to timer_full to timer_top",
             path);
  endtask

  // M8 follows the EKV interpolation from weak to strong inversion,
  // i8 = specific F((pinch - u) / slope) with F(x) = ln(1 + exp(x / 2))^2, through iq and gm8
  // at the operating point. There F'/F = gm8 slope / iq, and since F'/F falls from 1 in weak
  // inversion towards 0 in strong, x at the operating point is found by bisection.
  function automatic real softplus(input real y);
    return y > 0.0 ? y + $ln(1.0 + $exp(-y)) : $ln(1.0 + $exp(y));
  endfunction

  function automatic real ekv(input real x);
    real root = softplus(0.5 * x);
    return root * root;
  endfunction

  function automatic real ekv_derivative(input real x);
    return softplus(0.5 * x) / (1.0 + $exp(-0.5 * x));
  endfunction

  task automatic m8_law(input int r, input string path);
    real target, low, high, middle;

    target = gm8[r] * m8_slope[r] / iq[r];
    if (!(target > 0.0 && target < 1.0))
      $fatal(1, "adfbamp: %s: gm8 = %g at iq = %g exceeds weak inversion's for m8_slope = %g", path,
             gm8[r], iq[r], m8_slope[r]);
    // In strong inversion F'/F approaches 2 / x.
    low = -60.0;
    high = 4.0 / target > 60.0 ? 4.0 / target : 60.0;
    for (int k = 0; k < 200; k++) begin
      middle = 0.5 * (low + high);
      if (ekv_derivative(middle) / ekv(middle) > target) low = middle;
      else high = middle;
    end
    middle = 0.5 * (low + high);
    m8_specific[r] = iq[r] / ekv(middle);
    m8_pinch[r] = middle * m8_slope[r];
  endtask

  // CLASS-AB LAW
  // M8 against v2's deviation u, the sink it sets, and the currents of the clamps. Above the knee
  // the sink is the subtraction, no lower than the floor. Below it a soft onset rises as
  // x^knee_power, x = 1 - i8 / iknee, and a deep boost the same way below ideep_on, to the
  // peak with M8 off. The falling clamp's feed into v1 and the knee's pull on v2 each rise the
  // same way below their own onsets. Past the ceiling the rising clamp draws from v1.
  function automatic real m8(input int r, input real u);
    return m8_specific[r] * ekv((m8_pinch[r] - u) / m8_slope[r]);
  endfunction

  function automatic real m8_gm(input int r, input real u);
    return m8_specific[r] / m8_slope[r] * ekv_derivative((m8_pinch[r] - u) / m8_slope[r]);
  endfunction

  function automatic real below(input real current, input real onset, input real power);
    return current < onset ? (1.0 - current / onset) ** power : 0.0;
  endfunction

  // d below / d current
  function automatic real below_slope(input real current, input real onset, input real power);
    return current < onset ? -power / onset * (1.0 - current / onset) ** (power - 1.0) : 0.0;
  endfunction

  function automatic real soft_boost(input int r);
    return ipeak[r] - (1.0 + rho[r]) * iq[r] - ideep[r];
  endfunction

  function automatic real sink_law(input int r, input real current);
    real subtraction = iq[r] + rho[r] * (iq[r] - current);
    if (subtraction < ifloor[r]) subtraction = ifloor[r];
    return subtraction + soft_boost(r) * below(current, iknee[r], knee_power[r])
           + ideep[r] * below(current, ideep_on[r], deep_power[r]);
  endfunction

  function automatic real ceiling(input int r);
    real share;
    if (r != 1) return iceil[r];
    // The raise goes from a tenth to nine tenths between timer_on and timer_full.
    share = 0.1 + 0.8 * (timer - timer_on[r]) / (timer_full[r] - timer_on[r]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return iceil[r] + share * (iceil_raised[r] - iceil[r]);
  endfunction

  // TRACKING CEILING
  // The low-pass node is a diode in weak inversion that carries a copy of M8, so its time
  // constant is track_tau at iq and scales inversely with the average, as the extraction fits
  // it. A fixed tau would hold the average up for a whole tau once the copy is cut, where the
  // diode discharges as 1 / t. The copy is cut while out is at or above track_cut.
  task automatic track(input int r, input real current, input real level);
    real lag, feed;

    lag = track_tau[r] * iq[r] / m8_average;
    feed = level < track_cut[r] ? current : 0.0;
    m8_average = (m8_average + STEP / lag * feed) / (1.0 + STEP / lag);
  endtask

  // The sink's pole is that of the remainder mirror's diodes, which run in weak inversion, so its
  // lag scales inversely with their current, the sink beyond its floor. It is taken from the step
  // before, from the larger of the sink and its law, so that the sink starts as fast as its law
  // asks.
  function automatic real sink_keep(input int r);
    real lag, carried;

    carried = (sink > sink_target ? sink : sink_target) - ifloor[r];
    if (!(carried > 0.0)) return 1.0;
    lag = tau_sink[r] * (iq[r] - ifloor[r]) / carried;
    return lag / (lag + STEP);
  endfunction

  // Stage 3's current into out, the clamps' net current into v1 and the knee's into v2 at u, with
  // the sink one step on; and F, whose zero is the step's v2, with its slope.
  task automatic class_ab(input int r, input real u, input real onset, input real free_v2,
                          output real into_out, output real into_v1, output real into_v2,
                          output real target, output real residual, output real slope);
    real current, keep, d8, dtarget, dout, dv1, dv2, boost;

    keep = sink_keep(r);
    current = m8(r, u);
    target = sink_law(r, current);
    into_out = current - (keep * sink + (1.0 - keep) * target);
    into_v1 = ifeed[r] * below(current, ifeed_on[r], feed_power[r]);
    if (current > onset) into_v1 -= gceil[r] * (current - onset);
    into_v2 = -ipull[r] * below(current, ipull_on[r], pull_power[r]);

    d8 = -m8_gm(r, u);
    boost = soft_boost(r) * below_slope(current, iknee[r], knee_power[r])
            + ideep[r] * below_slope(current, ideep_on[r], deep_power[r]);
    dtarget = (iq[r] + rho[r] * (iq[r] - current) > ifloor[r] ? -rho[r] : 0.0) + boost;
    dout = d8 * (1.0 - (1.0 - keep) * dtarget);
    dv1 = ifeed[r] * below_slope(current, ifeed_on[r], feed_power[r]) * d8
          - (current > onset ? gceil[r] * d8 : 0.0);
    dv2 = -ipull[r] * below_slope(current, ipull_on[r], pull_power[r]) * d8;
    residual = u - free_v2 - inverse[r][V2][OUT] * into_out - inverse[r][V2][V1] * into_v1
               - inverse[r][V2][V2] * into_v2;
    slope = 1.0 - inverse[r][V2][OUT] * dout - inverse[r][V2][V1] * dv1 - inverse[r][V2][V2] * dv2;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Gauss-Jordan with partial pivoting on C/STEP + G
  task automatic invert(input int r);
    real work[N][2 * N];
    real pivot, factor, swap;
    int best;

    for (int a = 0; a < N; a++)
      for (int b = 0; b < 2 * N; b++)
        work[a][b] = b < N ? capacitance[r][a][b] / STEP + conductance[r][a][b] : (b - N == a ? 1.0 : 0.0);
    for (int col = 0; col < N; col++) begin
      best = col;
      for (int a = col + 1; a < N; a++) if (magnitude(work[a][col]) > magnitude(work[best][col])) best = a;
      if (!(magnitude(work[best][col]) > 0.0)) $fatal(1, "adfbamp: the %s range's network is singular",
                                                  r == 1 ? "heavy" : "light");
      for (int b = 0; b < 2 * N; b++) begin
        swap = work[col][b];
        work[col][b] = work[best][b];
        work[best][b] = swap;
      end
      pivot = work[col][col];
      for (int b = 0; b < 2 * N; b++) work[col][b] /= pivot;
      for (int a = 0; a < N; a++)
        if (a != col) begin
          factor = work[a][col];
          for (int b = 0; b < 2 * N; b++) work[a][b] -= factor * work[col][b];
        end
    end
    for (int a = 0; a < N; a++)
      for (int b = 0; b < N; b++) inverse[r][a][b] = work[a][N + b];
  endtask

  // RANGE CHANGE
  // Node voltages are continuous across the change; their deviations move to the new operating point.
  task automatic enter(input int r);
    for (int k = 0; k < N; k++) node[k] += op[range][k] - op[r][k];
    mirror_p += vin[range] - vin[r];
    mirror_n += op[range][OUT] - op[r][OUT];
    second_p += vin[range] - vin[r];
    second_n += op[range][OUT] - op[r][OUT];
    range = r;
  endtask

  // ONE STEP
  task automatic advance();
    real source[N], free[N];
    real error_p, error_n, pair, block, block_limit, excess, replica, held;
    real fixed, onset, low, high, u, next, into_out, into_v1, into_v2, target, residual, slope;
    real f_low, f_high, unused, draw, lag;
    int  r;

    r = heavy === 1'b1 ? 1 : 0;
    if (!started) begin
      range = r;
      ni = inp;
      mirror_p = inp - vin[r];
      mirror_n = inn - op[r][OUT];
      second_p = mirror_p;
      second_n = mirror_n;
      sink = iq[r];
      sink_target = iq[r];
      m8_average = iq[r];
      started = 1;
    end
    if (r != range) enter(r);

    // INPUT LOW-PASS
    // The source's resistance adds to the low-pass's own, since inp stands for the source.
    lag = (rsource + r_lpf[r]) * c_lpf[r];
    ni = (ni + STEP / lag * inp) / (1.0 + STEP / lag);

    // STAGE 1
    // gm1 (1 - s theta) / ((1 + s tau) (1 + s lag)) from each input: x behind the second pole,
    // then behind the pole m, the zero gives m - theta dm/dt = (1 + theta / tau) m - theta / tau x.
    // The sum is limited either way.
    error_p = ni - vin[r];
    error_n = inn - op[r][OUT];
    second_p = lag1p[r] > 0.0 ? (second_p + STEP / lag1p[r] * error_p) / (1.0 + STEP / lag1p[r])
                              : error_p;
    second_n = lag1n[r] > 0.0 ? (second_n + STEP / lag1n[r] * error_n) / (1.0 + STEP / lag1n[r])
                              : error_n;
    mirror_p = (mirror_p + STEP / tau1p[r] * second_p) / (1.0 + STEP / tau1p[r]);
    mirror_n = (mirror_n + STEP / tau1n[r] * second_n) / (1.0 + STEP / tau1n[r]);
    pair = gm1[r] * ((1.0 + theta1p[r] / tau1p[r]) * mirror_p - theta1p[r] / tau1p[r] * second_p
                     - (1.0 + theta1n[r] / tau1n[r]) * mirror_n + theta1n[r] / tau1n[r] * second_n);
    if (pair > 0.0) pair = ilim_up[r] * $tanh(pair / ilim_up[r]);
    else pair = ilim_down[r] * $tanh(pair / ilim_down[r]);

    // FEEDBACK BLOCK PAIR
    // Linear in the network; the share that its limit removes is taken from out of the step before.
    block_limit = 0.5 * (ga_p[r] + ga_n[r]) * vsf[r];
    block = ga_p[r] * error_p - ga_n[r] * node[OUT];
    excess = block - block_limit * $tanh(block / block_limit);

    // LINEAR STEP WITHOUT STAGE 3
    for (int a = 0; a < N; a++) begin
      source[a] = 0.0;
      for (int b = 0; b < N; b++) source[a] += capacitance[r][a][b] / STEP * node[b];
    end
    // M8's replica copies M8 down to off and up to the rising clamp, beyond which its
    // current holds; that share too is taken from the step before.
    replica = gb[r] * node[V2];
    held = replica;
    if (held > irep_up[r]) held = irep_up[r];
    if (held < -irep_down[r]) held = -irep_down[r];

    source[V1] += pair;
    source[OUT] -= iload;
    source[NR] -= ga_p[r] * error_p - excess;
    source[NR] += replica - held;
    for (int a = 0; a < N; a++) begin
      free[a] = 0.0;
      for (int b = 0; b < N; b++) free[a] += inverse[r][a][b] * source[b];
    end

    // STAGE 3 AND THE CLAMPS
    // v2 is solved with the class-AB law by Newton's method, kept inside a bracket that halves
    // whenever a step would leave it. F rises with u, so a bracket whose ends share a sign puts
    // v2 on that rail. The rising clamp's pull runs through both of its comparisons in series,
    // so it acts past the larger of the two ceilings.
    fixed = ceiling(r);
    onset = fixed > track_gain[r] * m8_average ? fixed : track_gain[r] * m8_average;
    low = -op[r][V2];
    high = vdd[r] - op[r][V2];
    class_ab(r, low, onset, free[V2], into_out, into_v1, into_v2, target, f_low, unused);
    class_ab(r, high, onset, free[V2], into_out, into_v1, into_v2, target, f_high, unused);
    if (f_low >= 0.0) u = low;
    else if (f_high <= 0.0) u = high;
    else begin
      u = node[V2];
      if (!(u > low && u < high)) u = 0.5 * (low + high);
      for (int k = 0; k < 100; k++) begin
        class_ab(r, u, onset, free[V2], into_out, into_v1, into_v2, target, residual, slope);
        if (residual == 0.0) break;
        if (residual < 0.0) low = u;
        else high = u;
        next = slope > 0.0 ? u - residual / slope : 0.5 * (low + high);
        if (!(next > low && next < high)) next = 0.5 * (low + high);
        if (magnitude(next - u) < 1e-13) break;
        u = next;
      end
    end
    class_ab(r, u, onset, free[V2], into_out, into_v1, into_v2, target, residual, slope);
    for (int a = 0; a < N; a++)
      node[a] = free[a] + inverse[r][a][OUT] * into_out + inverse[r][a][V1] * into_v1
                + inverse[r][a][V2] * into_v2;
    node[V2] = u;
    sink = sink_keep(r) * sink + (1.0 - sink_keep(r)) * target;
    sink_target = target;

    // The timer charges with the rising clamp's draw against its leak, which equals timer_hold.
    // It mirrors the fixed comparison's own diode, so it counts the fixed ceiling's excess
    // whether or not the tracking one lets the clamp act.
    draw = m8(r, u) > fixed ? gceil[r] * (m8(r, u) - fixed) : 0.0;
    timer += STEP * (draw / timer_hold[r] - 1.0);
    if (timer < 0.0) timer = 0.0;
    if (timer > timer_top[r]) timer = timer_top[r];

    // RAILS
    for (int a = 0; a < N; a++) begin
      if (op[r][a] + node[a] > vdd[r]) node[a] = vdd[r] - op[r][a];
      if (op[r][a] + node[a] < 0.0) node[a] = -op[r][a];
    end
    out = op[r][OUT] + node[OUT];
    track(r, m8(r, u), out);
  endtask

  // TIME
  initial begin
    string light_path, heavy_path, text;
    real value;

    cload = CLOAD;
    if ($value$plusargs("adfbamp_cload=%s", text)) begin
      if (!adfbamp_text::number(text, value) || !(value - value == 0.0))
        $fatal(1, "adfbamp: +adfbamp_cload=%s is not a number", text);
      cload = value;
    end
    rsource = RSOURCE;
    if ($value$plusargs("adfbamp_rsource=%s", text)) begin
      if (!adfbamp_text::number(text, value) || !(value - value == 0.0))
        $fatal(1, "adfbamp: +adfbamp_rsource=%s is not a number", text);
      rsource = value;
    end
    iload = ILOAD;
    if ($value$plusargs("adfbamp_iload=%s", text)) begin
      if (!adfbamp_text::number(text, value) || !(value - value == 0.0))
        $fatal(1, "adfbamp: +adfbamp_iload=%s is not a number", text);
      iload = value;
    end
    if (!(rsource >= 0.0)) $fatal(1, "adfbamp: source resistance %g Ohm must not be negative", rsource);
    if (!(cload >= LOAD_MIN * 0.999999 && cload <= LOAD_MAX * 1.000001))
      $fatal(1, "adfbamp: load %g F lies outside 80 pF to 1 nF, which the two ranges cover", cload);
    if (!$value$plusargs("adfbamp_light=%s", light_path)) $fatal(1, "adfbamp: no +adfbamp_light=PATH");
    if (!$value$plusargs("adfbamp_heavy=%s", heavy_path)) $fatal(1, "adfbamp: no +adfbamp_heavy=PATH");
    load(0, light_path);
    load(1, heavy_path);
    if (vdd[0] != vdd[1])
      $fatal(1, "adfbamp: %s and %s are for different supplies (%g and %g V)", light_path, heavy_path,
             vdd[0], vdd[1]);

    for (int k = 0; k < N; k++) node[k] = 0.0;
    timer = 0.0;
    started = 0;
    out = op[0][OUT];
    forever begin
      #(STEP * 1s);
      advance();
    end
  end

endmodule
