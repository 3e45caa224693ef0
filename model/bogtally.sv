// Real-number model of the bogtally pixel counter, set up from the file given as +params=FILE.
`timescale 1ns/1fs

module bogtally #(
  parameter real TICK_NS = 1.0,       // shortest output refresh while the node leaks
  parameter real RESOLUTION_V = 1e-6  // leak drift that triggers a refresh
) (
  input  logic avalanche,
  input  logic clear,
  input  logic sel,
  input  logic range,
  input  real  vdd,
  output real  int_v,
  output real  col_v
);

  localparam int LEVELS = 5;
  localparam int COARSE_UNITS = 4;
  localparam real LONGEST_REFRESH_NS = 1000.0;

  // Event times sit on the 1 fs grid, so half a grid step absorbs the rounding of t_dead_s.
  localparam real TIME_SLACK_S = 0.5e-15;

  // PARAMETERS
  real vdd0_v, vswing_v, vrst_v;
  real cp_f, cpc_f, cint_f, cpp_f, cppc_f;
  real level_v[1:LEVELS];
  real ci_f[1:LEVELS];
  real q_c[1:LEVELS];
  real e_v[1:LEVELS];
  real r_v[1:LEVELS];     // coarse packet left on pkt when xfer opens
  real dq_dvdd_c_per_v, ileak_bottom_a, ileak_top_a;
  real g0_v, tau_guard_s, t_return_s, t_dead_s, t_dead_coarse_s, coarse_wait_s, t_step_s, col_shift_v;
  logic loaded = 1'b0;
  logic leaky = 1'b0;
  logic paralyzable = 1'b0;  // +response=paralyzable, else the non-paralyzable response

  // STATE
  real v = 0.0;           // integration node (V)
  real settled_s = 0.0;   // time up to which v includes the leak
  logic counted = 1'b0;
  real count_s = 0.0;     // last accepted count
  int count_units = 1;
  logic struck = 1'b0;
  real strike_s = 0.0;    // last avalanche, counted or not
  logic waiting = 1'b0;   // a coarse count's wait is running
  logic holding = 1'b0;   // an avalanche is held for the end of the wait
  int waits = 0;          // coarse waits opened so far
  int clears = 0;         // rising edges of clear seen so far
  int landed = 0;         // packets landed since the last clear

  function real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic bit finite(input real x);
    return x - x == 0.0;
  endfunction

  // PARAMETER FILE
  string names[$];
  real values[$];
  bit seen[$];

  task automatic add_name(input string name);
    names.push_back(name);
    values.push_back(0.0);
    seen.push_back(1'b0);
  endtask

  task automatic list_names();
    add_name("vdd0_v");
    add_name("vswing_v");
    add_name("vrst_v");
    add_name("cp_f");
    add_name("cpc_f");
    add_name("cint_f");
    add_name("cpp_f");
    add_name("cppc_f");
    for (int k = 1; k <= LEVELS; k++) begin
      add_name($sformatf("level%0d_v", k));
      add_name($sformatf("ci%0d_f", k));
      add_name($sformatf("q%0d_c", k));
      add_name($sformatf("e%0d_v", k));
      add_name($sformatf("r%0d_v", k));
    end
    add_name("dq_dvdd_c_per_v");
    add_name("ileak_bottom_a");
    add_name("ileak_top_a");
    add_name("g0_v");
    add_name("tau_guard_s");
    add_name("t_return_s");
    add_name("t_dead_s");
    add_name("t_dead_coarse_s");
    add_name("coarse_wait_s");
    add_name("t_step_s");
    add_name("col_shift_v");
  endtask

  function automatic int slot_of(input string name);
    foreach (names[slot])
      if (names[slot] == name) return slot;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[slot_of(name)];
  endfunction

  function automatic bit is_space(input byte character);
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  function automatic string trim(input string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(input string text, input byte character);
    for (int index = 0; index < text.len(); index++)
      if (text[index] == character) return index;
    return -1;
  endfunction

  function automatic string before_comment(input string text);
    int cut = find(text, "#");
    if (cut < 0) return text;
    if (cut == 0) return "";
    return text.substr(0, cut - 1);
  endfunction

  task automatic read_parameters(input string path);
    int fd;
    int line_number = 0;
    int split;
    int slot;
    string line, name, text, tail;
    real number;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bogtally: cannot open parameter file %s", path);

    while ($fgets(line, fd) > 0) begin
      line_number++;
      line = trim(before_comment(line));
      if (line.len() == 0) continue;

      split = find(line, "=");
      if (split <= 0) $fatal(1, "bogtally: %s:%0d: expected name = value", path, line_number);
      name = trim(line.substr(0, split - 1));
      text = "";
      if (split + 1 < line.len()) text = trim(line.substr(split + 1, line.len() - 1));

      slot = slot_of(name);
      if (slot < 0) $fatal(1, "bogtally: %s:%0d: unknown name %s", path, line_number, name);
      if (seen[slot]) $fatal(1, "bogtally: %s:%0d: %s is given twice", path, line_number, name);
      if ($sscanf(text, "%f%s", number, tail) != 1 || !finite(number))
        $fatal(1, "bogtally: %s:%0d: value of %s is not a finite number: '%s'", path, line_number, name, text);

      values[slot] = number;
      seen[slot] = 1'b1;
    end
    $fclose(fd);

    foreach (names[slot])
      if (!seen[slot]) $fatal(1, "bogtally: %s: %s is missing", path, names[slot]);
  endtask

  task automatic take_parameters(input string path);
    vdd0_v = value_of("vdd0_v");
    vswing_v = value_of("vswing_v");
    vrst_v = value_of("vrst_v");
    cp_f = value_of("cp_f");
    cpc_f = value_of("cpc_f");
    cint_f = value_of("cint_f");
    cpp_f = value_of("cpp_f");
    cppc_f = value_of("cppc_f");
    for (int k = 1; k <= LEVELS; k++) begin
      level_v[k] = value_of($sformatf("level%0d_v", k));
      ci_f[k] = value_of($sformatf("ci%0d_f", k));
      q_c[k] = value_of($sformatf("q%0d_c", k));
      e_v[k] = value_of($sformatf("e%0d_v", k));
      r_v[k] = value_of($sformatf("r%0d_v", k));
    end
    dq_dvdd_c_per_v = value_of("dq_dvdd_c_per_v");
    ileak_bottom_a = value_of("ileak_bottom_a");
    ileak_top_a = value_of("ileak_top_a");
    g0_v = value_of("g0_v");
    tau_guard_s = value_of("tau_guard_s");
    t_return_s = value_of("t_return_s");
    t_dead_s = value_of("t_dead_s");
    t_dead_coarse_s = value_of("t_dead_coarse_s");
    coarse_wait_s = value_of("coarse_wait_s");
    t_step_s = value_of("t_step_s");
    col_shift_v = value_of("col_shift_v");

    // checks
    for (int k = 1; k < LEVELS; k++)
      if (!(level_v[k + 1] > level_v[k]))
        $fatal(1, "bogtally: %s: level%0d_v = %g does not lie above level%0d_v = %g",
               path, k + 1, level_v[k + 1], k, level_v[k]);
    if (!(cp_f > 0.0)) $fatal(1, "bogtally: %s: cp_f must be positive", path);
    if (!(cpc_f > 0.0)) $fatal(1, "bogtally: %s: cpc_f must be positive", path);
    if (!(cint_f > 0.0)) $fatal(1, "bogtally: %s: cint_f must be positive", path);
    if (!(tau_guard_s > 0.0)) $fatal(1, "bogtally: %s: tau_guard_s must be positive", path);
    if (t_return_s < 0.0 || t_dead_s < 0.0 || t_dead_coarse_s < 0.0 || coarse_wait_s < 0.0 || t_step_s < 0.0)
      $fatal(1, "bogtally: %s: t_return_s, t_dead_s, t_dead_coarse_s, coarse_wait_s and t_step_s must not be negative",
             path);
    if (coarse_wait_s < t_dead_coarse_s)
      $fatal(1, "bogtally: %s: coarse_wait_s = %g is shorter than t_dead_coarse_s = %g",
             path, coarse_wait_s, t_dead_coarse_s);
  endtask

  // LEVEL TABLES
  // A level is placed on segment k, from level k to level k + 1, at weight w of the upper end. The
  // weight is clamped on the end segments, so the tables hold their end values outside the levels.
  function int segment(input real level);
    return level < level_v[2] ? 1 : level < level_v[3] ? 2 : level < level_v[4] ? 3 : 4;
  endfunction

  function real weight(input real level, input int k);
    real w;
    w = (level - level_v[k]) / (level_v[k + 1] - level_v[k]);
    return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
  endfunction

  function real follower_error(input int k, input real w);
    return e_v[k] + w * (e_v[k + 1] - e_v[k]);
  endfunction

  function real coarse_residual(input int k, input real w);
    return r_v[k] + w * (r_v[k + 1] - r_v[k]);
  endfunction

  function real extra_capacitance(input int k, input real w);
    return ci_f[k] + w * (ci_f[k + 1] - ci_f[k]);
  endfunction

  function real switch_charge(input int k, input real w);
    return q_c[k] + w * (q_c[k + 1] - q_c[k]);
  endfunction

  function real leak_current(input real level);
    real w;
    w = (level - level_v[1]) / (level_v[LEVELS] - level_v[1]);
    w = w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
    return ileak_bottom_a + w * (ileak_top_a - ileak_bottom_a);
  endfunction

  // CHARGE BALANCE
  function real leak_slope(input real level);
    int k;
    k = segment(level);
    return -leak_current(level) / (cint_f + extra_capacitance(k, weight(level, k)));
  endfunction

  function real guard_disturbance(input real time_s);
    real recovery_s, kick;
    recovery_s = time_s - count_s - t_return_s;
    kick = counted ? -count_units * g0_v : 0.0;
    return recovery_s <= 0.0 ? kick : kick * $exp(-recovery_s / tau_guard_s);
  endfunction

  function real count_step(input real level, input int units, input real supply, input real guard);
    int k;
    real w, packet, stray, charge;
    k = segment(level);
    w = weight(level, k);
    packet = units == 1 ? cp_f : cpc_f;
    stray = units == 1 ? cpp_f : cpp_f + cppc_f;
    charge = packet * vswing_v
           + (packet + stray) * (follower_error(k, w) + guard - (units == 1 ? 0.0 : coarse_residual(k, w)))
           + switch_charge(k, w)
           + dq_dvdd_c_per_v * (supply - vdd0_v);
    return charge / (cint_f + extra_capacitance(k, w) + packet + stray);
  endfunction

  // NODE UPDATE
  // One midpoint step covers the time since the last update, which the refresh below keeps short
  // against the time constant of the leak.
  task settle(input real now);
    real midpoint;
    if (clear) v = vrst_v;
    else if (leaky && now > settled_s) begin
      midpoint = v + 0.5 * (now - settled_s) * leak_slope(v);
      v = v + (now - settled_s) * leak_slope(midpoint);
    end
    settled_s = now;
  endtask

  task publish();
    int_v = v;
    col_v = sel ? v + col_shift_v : 0.0;
  endtask

  // A packet caught by a clear between its avalanche and its landing is dropped.
  task automatic land(input real delta, input int clears_at_count);
    #(t_step_s * 1e9);
    if (!clear && clears == clears_at_count) begin
      settle(now_s());
      v = v + delta;
      landed++;
      publish();
    end
  endtask

  // LOADING
  initial begin
    string path, response;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "bogtally: no parameter file, give +params=FILE");
    if ($value$plusargs("response=%s", response)) begin
      if (response == "paralyzable") paralyzable = 1'b1;
      else if (response != "nonparalyzable")
        $fatal(1, "bogtally: unknown response %s, use nonparalyzable or paralyzable", response);
    end
    list_names();
    read_parameters(path);
    take_parameters(path);
    leaky = ileak_bottom_a != 0.0 || ileak_top_a != 0.0;
    v = vrst_v;
    settled_s = now_s();
    publish();
    loaded = 1'b1;
  end

  // COUNTING
  // Each range has its own dead time. In the non-paralyzable response the dead time runs from the
  // last counted avalanche. In the paralyzable one every avalanche restarts it, as the anode's
  // recovery after a passive quench does, so a lost avalanche also holds off the next.
  //
  // A coarse count also opens the shaper's wait for guard's recovery. An avalanche inside the
  // wait but past the dead time is held, and its count starts when the wait ends, with a wait of
  // its own. Any other avalanche inside the wait is lost. The paralyzable response keeps the
  // wait and the hold, and only its dead time restarts on every avalanche.
  function real dead_time();
    return range ? t_dead_coarse_s : t_dead_s;
  endfunction

  function automatic bit live(input real now);
    if (paralyzable && struck && now - strike_s < dead_time() - TIME_SLACK_S) return 1'b0;
    return !counted || now - count_s >= dead_time() - TIME_SLACK_S;
  endfunction

  function automatic bit in_wait(input real now);
    return range && waiting && now - count_s < coarse_wait_s - TIME_SLACK_S;
  endfunction

  task automatic start_count(input real now);
    real delta;
    int units;
    settle(now);
    units = range ? COARSE_UNITS : 1;
    delta = count_step(v, units, vdd, guard_disturbance(now));
    counted = 1'b1;
    count_s = now;
    count_units = units;
    waiting = range;
    waits++;
    fork
      land(delta, clears);
    join_none
  endtask

  // A clear, or a count that opened a later wait, cancels the held start.
  task automatic start_held(input int wait_at_hold);
    #((count_s + coarse_wait_s - now_s()) * 1e9);
    if (holding && waits == wait_at_hold && !clear) begin
      holding = 1'b0;
      start_count(now_s());
    end
  endtask

  always @(posedge avalanche) begin : accept
    real now;
    now = now_s();
    if (loaded && !clear) begin
      if (!in_wait(now)) begin
        if (live(now)) start_count(now);
      end
      else if (!holding && live(now)) begin
        holding = 1'b1;
        fork
          start_held(waits);
        join_none
      end
    end
    if (loaded) begin
      struck = 1'b1;
      strike_s = now;
    end
  end

  // CLEAR AND SELECT
  always @(clear) begin
    if (clear) begin
      clears++;
      landed = 0;
      waiting = 1'b0;
      holding = 1'b0;
    end
    v = vrst_v;
    settled_s = now_s();
    if (loaded) publish();
  end

  always @(sel) begin
    if (loaded) begin
      settle(now_s());
      publish();
    end
  end

  // LEAK REFRESH
  // int_v is refreshed each time the leak has moved v by about RESOLUTION_V, within TICK_NS and
  // LONGEST_REFRESH_NS. A fixed 1 ns tick would cost millions of events on a long run.
  function real refresh_ns(input real level);
    real speed, interval_ns;
    speed = leak_slope(level);
    if (speed < 0.0) speed = -speed;
    if (speed * LONGEST_REFRESH_NS * 1e-9 <= RESOLUTION_V) return LONGEST_REFRESH_NS;
    interval_ns = RESOLUTION_V / speed * 1e9;
    return interval_ns < TICK_NS ? TICK_NS : interval_ns;
  endfunction

  initial begin
    wait (loaded);
    if (leaky)
      forever begin
        #(refresh_ns(v));
        if (!clear) begin
          settle(now_s());
          publish();
        end
      end
  end

endmodule
