`timescale 1ns/1ps

module blotrig (
  input  real  vdd,     // supply, V
  input  real  vref,    // reference, V
  input  real  sense,   // divider tap, V
  output logic gate,    // high while pulsing
  output logic clear,   // high from empty to the pulse's end, while the chip grounds sense
  output real  ivdd     // supply current, A
);

  // below this supply the chip draws nothing
  localparam real v_off = 1.0;

  // settings
  localparam int settings_count = 19;
  string names [settings_count] = '{"v_rise", "v_hyst", "t_cmp", "s_cmp", "v_empty", "t_empty_det", "t_set",
                           "ratio", "r_t", "c_t", "c_ramp", "t_os", "t_timeout", "t_holdoff", "t_ready",
                           "v_good_rise", "v_good_fall", "i_idle", "i_pulse"};
  real values [settings_count];
  bit given [settings_count];

  real v_rise, v_hyst, t_cmp, s_cmp, v_empty, t_empty_det, t_set, ratio, r_t, c_t, c_ramp, t_os;
  real t_timeout, t_holdoff, t_ready, v_good_rise, v_good_fall, i_idle, i_pulse;

  // state
  bit loaded = 0;
  bit powered = 0;
  bit ready = 0;
  bit armed = 0;
  bit trip = 0;
  bit empty = 0;
  real overdrive_last = 0.0;
  real changed_at = 0.0;

  blotrig_timer decision ();
  blotrig_timer rise ();
  blotrig_timer detector ();
  blotrig_timer tail ();
  blotrig_timer timeout ();
  blotrig_timer wake ();
  blotrig_timer holdoff ();

  // parameter file
  function automatic bit is_number(input string text);
    bit digits = 0;
    int i = 0;

    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits = 1; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits = 1; end
    end
    if (!digits) return 0;

    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits = 1; end
      if (!digits) return 0;
    end
    return i == text.len();
  endfunction

  function automatic int index_of(input string name);
    for (int i = 0; i < settings_count; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real setting(input string name);
    return values[index_of(name)];
  endfunction

  task automatic load_settings;
    string path, line, name, text, extra;
    int file, number, count, index;

    if (!$value$plusargs("blotrig_params=%s", path))
      $fatal(1, "blotrig: no parameter file given, run with +blotrig_params=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "blotrig: parameter file %s cannot be opened", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end

      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count != 2)
        $fatal(1, "blotrig: %s line %0d: expected a name and a value", path, number);

      index = index_of(name);
      if (index < 0)
        $fatal(1, "blotrig: %s line %0d: unknown name %s", path, number, name);
      if (given[index])
        $fatal(1, "blotrig: %s line %0d: %s is given twice", path, number, name);
      if (!is_number(text))
        $fatal(1, "blotrig: %s line %0d: value of %s is not a number (%s)", path, number, name, text);
      values[index] = text.atoreal();
      given[index] = 1;
      if (values[index] < 0.0 && name != "v_rise")
        $fatal(1, "blotrig: %s line %0d: %s must not be negative", path, number, name);
    end
    $fclose(file);

    for (int i = 0; i < settings_count; i++)
      if (!given[i])
        $fatal(1, "blotrig: %s: %s is missing", path, names[i]);
    if (setting("s_cmp") == 0.0)
      $fatal(1, "blotrig: %s: s_cmp must be above zero", path);
    if (setting("v_good_fall") >= setting("v_good_rise"))
      $fatal(1, "blotrig: %s: v_good_fall must be below v_good_rise", path);

    v_rise = setting("v_rise");
    v_hyst = setting("v_hyst");
    t_cmp = setting("t_cmp");
    s_cmp = setting("s_cmp");
    v_empty = setting("v_empty");
    t_empty_det = setting("t_empty_det");
    t_set = setting("t_set");
    ratio = setting("ratio");
    r_t = setting("r_t");
    c_t = setting("c_t");
    c_ramp = setting("c_ramp");
    t_os = setting("t_os");
    t_timeout = setting("t_timeout");
    t_holdoff = setting("t_holdoff");
    t_ready = setting("t_ready");
    v_good_rise = setting("v_good_rise");
    v_good_fall = setting("v_good_fall");
    i_idle = setting("i_idle");
    i_pulse = setting("i_pulse");
  endtask

  // comparator
  // The decision delay on a ramp of slope s at sense is t_cmp*sqrt(s_cmp/s), because the first stage
  // charges its output with a current that grows with the overdrive, and a step or any slope above
  // 1 V/ms takes t_cmp*sqrt(s_cmp/1e3). A change of sense is read as a ramp from the change before it
  // when that came within the ramp's decision delay, and as a step otherwise.
  function automatic real decision_delay(input real slope);
    return t_cmp * $sqrt(s_cmp / (slope < 1e3 ? slope : 1e3));
  endfunction

  task automatic compare;
    real now, overdrive, elapsed, slope, delay;

    now = $realtime / 1s;
    overdrive = sense - vref - v_rise;
    elapsed = now - changed_at;

    if (powered) begin
      if (trip && overdrive < -v_hyst)
        trip = 0;
      else if (!trip && overdrive <= 0.0)
        decision.stop;
      else if (!trip && overdrive_last <= 0.0) begin
        delay = decision_delay(1e3);
        if (elapsed > 0.0) begin
          slope = (overdrive - overdrive_last) / elapsed;
          if (elapsed <= decision_delay(slope))
            delay = decision_delay(slope) - overdrive / slope;
        end
        decision.start(delay);
      end
    end

    overdrive_last = overdrive;
    changed_at = now;
  endtask

  // empty detector
  task automatic watch_empty;
    if (gate && !empty) begin
      if (sense >= v_empty)
        detector.stop;
      else if (!detector.running())
        detector.start(t_empty_det);
    end
  endtask

  // supply
  task automatic update_current;
    ivdd = vdd < v_off ? 0.0 : gate ? i_pulse : i_idle;
  endtask

  task automatic end_pulse;
    gate = 0;
    clear = 0;
    empty = 0;
    detector.stop;
    tail.stop;
    timeout.stop;
    update_current;
  endtask

  // supply-good detector, with its hysteresis
  task automatic supply;
    if (!powered && vdd >= v_good_rise) begin
      powered = 1;
      wake.start(t_ready);
      if (sense - vref - v_rise > 0.0)
        decision.start(decision_delay(1e3));
    end else if (powered && vdd < v_good_fall) begin
      powered = 0;
      ready = 0;
      armed = 0;
      trip = 0;
      decision.stop;
      rise.stop;
      wake.stop;
      holdoff.stop;
      end_pulse;
    end
    update_current;
  endtask

  // power-up
  initial begin
    gate = 0;
    clear = 0;
    ivdd = 0.0;
    load_settings;
    loaded = 1;
    compare;
    supply;
  end

  always @(vdd)
    if (loaded) supply;

  always @(sense or vref)
    if (loaded) begin
      compare;
      watch_empty;
    end

  always @(wake.fired) begin
    ready = 1;
    holdoff.start(t_holdoff);
  end

  // one-shot
  // A pulse starts whenever trip and armed are both high, as in the pulse latch, so a trip held
  // through the hold-off fires again once it is over.
  task automatic start_pulse;
    if (trip && armed) begin
      armed = 0;
      rise.start(t_set);
    end
  endtask

  always @(holdoff.fired) begin
    armed = ready;
    start_pulse;
  end

  always @(decision.fired) begin
    trip = 1;
    start_pulse;
  end

  always @(rise.fired) begin
    gate = 1;
    update_current;
    timeout.start(t_timeout);
    watch_empty;
  end

  always @(detector.fired) begin
    empty = 1;
    clear = 1;
    timeout.stop;
    tail.start(ratio * r_t * (c_t + c_ramp) + t_os);
  end

  always @(tail.fired or timeout.fired) begin
    end_pulse;
    holdoff.start(t_holdoff);
  end

endmodule

module blotrig_timer;

  realtime due = -1;
  realtime alarm = -1;
  event fired;

  function bit running;
    return due >= 0;
  endfunction

  task start(input real delay);
    due = $realtime + delay * 1s;
    alarm <= #(delay * 1s) due;
  endtask

  task stop;
    due = -1;
  endtask

  // a stopped or restarted timer leaves its old alarm queued, and that alarm is dropped here
  always @(alarm)
    if (alarm == due) begin
      due = -1;
      -> fired;
    end

endmodule
