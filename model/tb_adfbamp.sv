// Testbench of the adfbamp model, by loop injection at inn or from a piecewise-linear input.
`timescale 1ns / 1ps

module tb_adfbamp;

  localparam real STEP = 1e-9;  // s, the model's own
  localparam real PI = 3.141592653589793;

  real inp = 0.0;
  real inn = 0.0;
  real out;
  logic heavy = 1'b0;

  adfbamp dut (.inp(inp), .inn(inn), .heavy(heavy), .out(out));

  // PLUSARGS

  function automatic bit finite(input string text, output real value);
    return adfbamp_text::number(text, value) && value - value == 0.0;
  endfunction

  function automatic string text_argument(input string name);
    string text;

    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0) $fatal(1, "tb_adfbamp: no +%s", name);
    return text;
  endfunction

  function automatic real real_argument(input string name, input bit required, input real fallback);
    string text;
    real value;

    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "tb_adfbamp: no +%s", name);
      return fallback;
    end
    if (!finite(text, value)) $fatal(1, "tb_adfbamp: +%s=%s is not a finite number", name, text);
    return value;
  endfunction

  function automatic longint count_argument(input string name, input bit required, input longint fallback);
    string text;
    longint value = 0;

    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "tb_adfbamp: no +%s", name);
      return fallback;
    end
    if (text.len() == 0 || text.len() > 12) $fatal(1, "tb_adfbamp: +%s=%s is not a count", name, text);
    for (int i = 0; i < text.len(); i++)
      if (!adfbamp_text::digit(text.getc(i))) $fatal(1, "tb_adfbamp: +%s=%s is not a count", name, text);
    if ($sscanf(text, "%d", value) != 1) $fatal(1, "tb_adfbamp: +%s=%s is not a count", name, text);
    if (value < 1) $fatal(1, "tb_adfbamp: +%s must be at least 1", name);
    return value;
  endfunction

  // PIECEWISE-LINEAR INPUT
  real points_time[$];
  real points_value[$];
  int segment = 0;

  task automatic read_points(input string path);
    int file;
    int row = 0;
    string line, first, second;
    real time_point, value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_adfbamp: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      row++;
      case (adfbamp_text::split(line, first, second))
        0: continue;
        2: ;
        default: if (first.getc(0) != "#") $fatal(1, "tb_adfbamp: %s:%0d: expected 'time value'", path, row);
      endcase
      if (first.getc(0) == "#") continue;
      if (!finite(first, time_point) || !finite(second, value))
        $fatal(1, "tb_adfbamp: %s:%0d: not a number", path, row);
      if (time_point < 0.0) $fatal(1, "tb_adfbamp: %s:%0d: negative time", path, row);
      if (points_time.size() > 0 && time_point <= points_time[points_time.size() - 1])
        $fatal(1, "tb_adfbamp: %s:%0d: times must increase", path, row);
      points_time.push_back(time_point);
      points_value.push_back(value);
    end
    $fclose(file);
    if (points_time.size() == 0) $fatal(1, "tb_adfbamp: %s holds no points", path);
  endtask

  // Held before the first point and after the last; times only move forward.
  function automatic real points_at(input real at);
    int last = points_time.size() - 1;

    if (at <= points_time[0]) return points_value[0];
    if (at >= points_time[last]) return points_value[last];
    while (points_time[segment + 1] < at) segment++;
    return points_value[segment] + (points_value[segment + 1] - points_value[segment])
           * (at - points_time[segment]) / (points_time[segment + 1] - points_time[segment]);
  endfunction

  // RUN
  // The model steps at k STEP, and this loop runs half a step later, so every sample and every drive
  // falls between two model steps. inn then carries the out of the step before.
  initial begin
    string mode, path;
    int samples;
    real vin, frequency, amplitude, settle, stop, at, injection, rise, fall;
    longint periods, runin, every, first, last;
    bit average;

    if (dut.STEP != STEP)
      $fatal(1, "tb_adfbamp: the model steps by %g s, this testbench by %g s", dut.STEP, STEP);
    mode = text_argument("mode");

    // heavy from the start, or raised and dropped at given times
    if ($value$plusargs("heavy=%s", path)) begin
      if (path != "0" && path != "1") $fatal(1, "tb_adfbamp: +heavy=%s, expected 0 or 1", path);
      heavy = path == "1";
    end
    rise = real_argument("heavy_rise", 0, -1.0);
    fall = real_argument("heavy_fall", 0, -1.0);
    if (rise >= 0.0 && fall >= 0.0 && fall <= rise) $fatal(1, "tb_adfbamp: +heavy_fall must come after +heavy_rise");
    path = text_argument("samples");

    if (mode == "loop") begin
      vin = real_argument("vin", 0, 0.9);
      frequency = real_argument("freq", 1, 0.0);
      amplitude = real_argument("amp", 0, 1e-3);
      settle = real_argument("settle", 0, 60e-6);
      periods = count_argument("periods", 1, 0);
      runin = count_argument("runin", 0, 2);
      every = count_argument("every", 0, 1);
      if (!(frequency > 0.0)) $fatal(1, "tb_adfbamp: +freq must be positive");
      if (!(amplitude > 0.0)) $fatal(1, "tb_adfbamp: +amp must be positive");
      if (!(settle >= 0.0)) $fatal(1, "tb_adfbamp: +settle must not be negative");
      first = longint'($ceil((settle + runin / frequency) / STEP - 1e-6));
      last = longint'($floor((settle + (runin + periods) / frequency) / STEP + 1e-6));
      if (last - first < every) $fatal(1, "tb_adfbamp: +every leaves fewer than two samples");
    end else if (mode == "pwl") begin
      read_points(text_argument("pwl"));
      stop = real_argument("stop", 1, 0.0);
      every = count_argument("every", 0, 10);
      if (!(stop > 0.0)) $fatal(1, "tb_adfbamp: +stop must be positive");
      last = longint'($floor(stop / STEP + 1e-6));
      if (last < 2 * every) $fatal(1, "tb_adfbamp: +stop leaves fewer than two samples");
      first = every;
      average = $test$plusargs("average");
    end else begin
      $fatal(1, "tb_adfbamp: +mode=%s, expected loop or pwl", mode);
    end

    samples = $fopen(path, "w");
    if (samples == 0) $fatal(1, "tb_adfbamp: cannot write %s", path);
    if (mode == "loop") $fwrite(samples, "t inp inn out\n");
    else if (average) $fwrite(samples, "t inp out average\n");
    else $fwrite(samples, "t inp out\n");

    #(0.5 * STEP * 1s);
    for (longint k = 1; ; k++) begin

      // SAMPLE OF THE STEP BEFORE
      if (k > first && (k - 1 - first) % every == 0) begin
        at = (k - 1) * STEP;
        if (mode == "loop") $fwrite(samples, "%.12e %.12e %.12e %.12e\n", at, inp, inn, out);
        else if (average) $fwrite(samples, "%.12e %.12e %.12e %.12e\n", at, inp, out, dut.m8_average);
        else $fwrite(samples, "%.12e %.12e %.12e\n", at, inp, out);
      end
      if (k > last) break;

      // DRIVE FOR THE NEXT STEP
      at = k * STEP;
      if (rise >= 0.0 && at >= rise) heavy = 1'b1;
      if (fall >= 0.0 && at >= fall) heavy = 1'b0;
      if (mode == "loop") begin
        injection = at >= settle ? amplitude * $sin(2.0 * PI * frequency * (at - settle)) : 0.0;
        inp = vin;
        inn = out + injection;
      end else begin
        inp = points_at(at);
        inn = out;
      end
      #(STEP * 1s);
    end

    $fclose(samples);
    $finish;
  end

endmodule
