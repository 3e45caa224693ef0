// Testbench of the bogtally model, driving a staircase from an arrival file or a seeded Poisson train.
`timescale 1ns/1fs

module bogtally_tb #(
  parameter real TICK_NS = 1.0,
  parameter real RESOLUTION_V = 1e-6
);

  localparam real CLEAR_NS = 300.0;
  localparam real PULSE_NS = 0.5;
  localparam real ROW_NS = 0.25;
  localparam real TAIL_NS = 200.0;
  localparam real RANGE_LEAD_NS = 100.0;
  localparam real FRAME_SETTLE_NS = 10.0;  // after the last landing of a frame
  localparam int DEFAULT_FRAME = 256;

  logic avalanche = 1'b0;
  logic clear = 1'b1;
  logic sel = 1'b1;
  logic range = 1'b0;
  real vdd = 0.0;
  real int_v;
  real col_v;

  bogtally #(.TICK_NS(TICK_NS), .RESOLUTION_V(RESOLUTION_V)) dut (
    .avalanche(avalanche),
    .clear(clear),
    .sel(sel),
    .range(range),
    .vdd(vdd),
    .int_v(int_v),
    .col_v(col_v)
  );

  real arrival_ns[$];

  // SIGNAL CHECKS
  function automatic bit finite(input real x);
    return x - x == 0.0;
  endfunction

  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so each pin is checked alone.
  task automatic check_logic();
    if ($isunknown(avalanche) || $isunknown(clear) || $isunknown(sel) || $isunknown(range))
      $fatal(1, "bogtally_tb: unknown logic level at %.3f ns: avalanche %b clear %b sel %b range %b",
             $realtime, avalanche, clear, sel, range);
  endtask

  // The XOR of the pins is x when any pin is x or z. It screens every edge cheaply, and $isunknown
  // then names the pin.
  always @(avalanche or clear or sel or range)
    if ((avalanche ^ clear ^ sel ^ range) === 1'bx && $realtime > 0.0) check_logic();

  // first check one grid step after time 0
  initial begin
    #1e-6;
    check_logic();
  end

  // x - x is NaN for a NaN or infinite x.
  always @(int_v or col_v)
    if (int_v - int_v != 0.0 || col_v - col_v != 0.0)
      $fatal(1, "bogtally_tb: non-finite output at %.3f ns: int_v %g col_v %g", $realtime, int_v, col_v);

  // PULSES
  // A pulse is cut to half the gap when the next arrival comes within two pulse widths, so that
  // every arrival keeps a rising edge of its own.
  task automatic drive_arrivals();
    int count = arrival_ns.size();
    real width;
    for (int k = 0; k < count; k++) begin
      width = PULSE_NS;
      if (k + 1 < count && arrival_ns[k + 1] - arrival_ns[k] < 2.0 * PULSE_NS)
        width = 0.5 * (arrival_ns[k + 1] - arrival_ns[k]);
      #(arrival_ns[k] - $realtime);
      avalanche = 1'b1;
      #(width);
      avalanche = 1'b0;
    end
  endtask

  // ARRIVAL FILE
  task automatic read_arrivals(input string path);
    int fd;
    int line_number = 0;
    string line, tail;
    real time_ns;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bogtally_tb: cannot open arrival file %s", path);
    arrival_ns.delete();
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if ($sscanf(line, "%f%s", time_ns, tail) != 1) begin
        if ($sscanf(line, "%s", tail) == 1) $fatal(1, "bogtally_tb: %s:%0d: not a time in ns", path, line_number);
        continue;
      end
      if (!finite(time_ns) || time_ns <= CLEAR_NS)
        $fatal(1, "bogtally_tb: %s:%0d: arrivals must come after the %.0f ns clear", path, line_number, CLEAR_NS);
      if (arrival_ns.size() > 0 && time_ns <= arrival_ns[arrival_ns.size() - 1])
        $fatal(1, "bogtally_tb: %s:%0d: arrival times must increase", path, line_number);
      arrival_ns.push_back(time_ns);
    end
    $fclose(fd);
    if (arrival_ns.size() == 0) $fatal(1, "bogtally_tb: %s holds no arrivals", path);
  endtask

  // STAIRCASE
  // $fstrobe takes plain variables only, so the logic levels are mirrored into reals.
  int out_fd;
  real row_s = 0.0;
  real trig_level = 0.0;
  real range_level = 0.0;

  always @(avalanche) trig_level = avalanche;
  always @(range) range_level = range;

  task automatic write_rows(input real end_ns);
    for (int row = 0; row * ROW_NS <= end_ns; row++) begin
      #(row * ROW_NS - $realtime);
      row_s = $realtime * 1e-9;
      $fstrobe(out_fd, "%.9e %.9e %.9e %.9e %.9e", row_s, trig_level, int_v, col_v, range_level);
    end
  endtask

  task automatic run_staircase();
    string arrivals_path, out_path;
    int range_from = 0;
    int coarse = 0;
    real end_ns;
    real second_clear_ns = 0.0;
    real second_clear_width_ns = CLEAR_NS;

    if (!$value$plusargs("arrivals=%s", arrivals_path)) $fatal(1, "bogtally_tb: staircase needs +arrivals=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bogtally_tb: staircase needs +out=FILE");
    read_arrivals(arrivals_path);
    if ($value$plusargs("range=%d", coarse) && coarse != 0) range = 1'b1;
    if ($value$plusargs("range_from=%d", range_from) && (range_from < 1 || range_from > arrival_ns.size()))
      $fatal(1, "bogtally_tb: +range_from=%0d is outside 1 to %0d", range_from, arrival_ns.size());
    if ($value$plusargs("second_clear=%f", second_clear_ns) && !(second_clear_ns > CLEAR_NS))
      $fatal(1, "bogtally_tb: +second_clear must come after the %.0f ns clear", CLEAR_NS);
    void'($value$plusargs("second_clear_width=%f", second_clear_width_ns));
    if (!(second_clear_width_ns > 0.0)) $fatal(1, "bogtally_tb: +second_clear_width must be positive");
    end_ns = arrival_ns[arrival_ns.size() - 1] + TAIL_NS;

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "bogtally_tb: cannot write %s", out_path);
    $fdisplay(out_fd, "time trig int col range");

    fork
      write_rows(end_ns);
      begin
        #(CLEAR_NS);
        clear = 1'b0;
        if (second_clear_ns > 0.0) begin
          #(second_clear_ns - $realtime);
          clear = 1'b1;
          #(second_clear_width_ns);
          clear = 1'b0;
        end
      end
      if (range_from > 0) begin
        #(arrival_ns[range_from - 1] - RANGE_LEAD_NS);
        range = 1'b1;
      end
      drive_arrivals();
    join

    // the last row is strobed at the end of its time step
    #(ROW_NS);
    $fclose(out_fd);
    $display("counts = %0d", dut.landed);
  endtask

  // RANDOM NUMBERS
  // SplitMix64 (Steele, Lea and Flood, OOPSLA 2014) with the mixing constants of Vigna's
  // splitmix64.c. The top 53 bits give u in (0, 1], so -ln(u) stays finite.
  localparam real UNIT_53 = 2.0 ** -53;

  bit [63:0] rng_state;

  function real uniform();
    bit [63:0] z;
    rng_state = rng_state + 64'h9E37_79B9_7F4A_7C15;
    z = rng_state;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) * UNIT_53;
  endfunction

  // COUNT DETECTION
  // The fine step is monotonic in v on every segment of the level table and linear in the guard
  // disturbance, so its least value lies on a level with guard at rest or fully kicked.
  function automatic real least_fine_step();
    real least = 1.0e300;
    real candidate;
    for (int k = 1; k <= dut.LEVELS; k++) begin
      candidate = dut.count_step(dut.level_v[k], 1, vdd, 0.0);
      if (candidate < least) least = candidate;
      candidate = dut.count_step(dut.level_v[k], 1, vdd, -dut.g0_v);
      if (candidate < least) least = candidate;
    end
    return least;
  endfunction

  logic counting = 1'b0;
  int rises = 0;
  real half_step = 0.0;
  real last_int = 0.0;

  always @(int_v) begin
    if (counting && int_v - last_int >= half_step) rises++;
    last_int = int_v;
  end

  // RESPONSES
  // Each count opens a window W whose first T_dead loses avalanches. The first avalanche of
  // the rest is held and starts the next count when the window ends, and one that comes later
  // starts it at once. The fine range is the case W = T_dead. From a window's start, the time to
  // the first avalanche that can count, t, has its tail P(t > x) = G(x), and a count comes every
  // W + E[(t - W)+] on average. Non-paralyzable, t is T_dead plus an exponential wait. Paralyzable,
  // t is the end of the first gap of T_dead or more between avalanches, and G solves
  // G'(x) = -n exp(-n T_dead) G(x - T_dead) with G = 1 up to T_dead.
  function automatic real counted_rate(input real rate_hz, input real window_s, input real dead_s,
                                       input bit restarting);
    real c, tail_s, term;
    if (!restarting || dead_s <= 0.0)
      return rate_hz / (rate_hz * window_s + $exp(-rate_hz * (window_s - dead_s)));
    c = rate_hz * $exp(-rate_hz * dead_s);
    tail_s = $exp(rate_hz * dead_s) / rate_hz;
    for (int k = 0; k * dead_s <= window_s; k++) begin
      term = (window_s - k * dead_s) ** (k + 1);
      for (int factor = 1; factor <= k + 1; factor++) term = term / factor;
      tail_s = tail_s - ((k % 2) ? -1.0 : 1.0) * c ** k * term;
    end
    return 1.0 / (window_s + tail_s);
  endfunction

  // POISSON
  task automatic run_poisson();
    real rate_hz;
    int events;
    int frame = DEFAULT_FRAME;
    int sent = 0;
    int landings = 0;
    real start_ns, next_ns;
    real active_s = 0.0;
    real rise_v = 0.0;
    real rate_in_hz, rate_counted_hz, rate_expected_hz, window_s, error_pct;
    int coarse = 0;

    if (!$value$plusargs("rate=%f", rate_hz)) $fatal(1, "bogtally_tb: poisson needs +rate=HZ");
    if (!$value$plusargs("events=%d", events)) $fatal(1, "bogtally_tb: poisson needs +events=N");
    if (!$value$plusargs("seed=%d", rng_state)) $fatal(1, "bogtally_tb: poisson needs +seed=S");
    void'($value$plusargs("frame=%d", frame));
    if ($value$plusargs("range=%d", coarse)) range = coarse != 0;
    if (!(rate_hz > 0.0) || !finite(rate_hz)) $fatal(1, "bogtally_tb: +rate must be positive");
    if (events < 1 || frame < 1) $fatal(1, "bogtally_tb: +events and +frame must be positive");

    half_step = 0.5 * least_fine_step();
    if (!(half_step > 0.0)) $fatal(1, "bogtally_tb: the least fine step is not positive");
    last_int = int_v;
    counting = 1'b1;

    while (sent < events) begin
      clear = 1'b1;
      #(CLEAR_NS);
      clear = 1'b0;

      start_ns = $realtime;
      next_ns = start_ns;
      arrival_ns.delete();
      while (arrival_ns.size() < frame && sent < events) begin
        next_ns = next_ns - $ln(uniform()) / rate_hz * 1e9;
        arrival_ns.push_back(next_ns);
        sent++;
      end

      drive_arrivals();
      active_s = active_s + (next_ns - start_ns) * 1e-9;

      // A held avalanche counts up to one wait after the frame's last arrival.
      #(dut.coarse_wait_s * 1e9 + dut.t_step_s * 1e9 + FRAME_SETTLE_NS);
      rise_v = rise_v + int_v - dut.vrst_v;
      landings = landings + dut.landed;
    end
    if (landings == 0) $fatal(1, "bogtally_tb: no count landed");

    // rates
    rate_in_hz = events / active_s;
    rate_counted_hz = rises / active_s;
    window_s = range ? dut.coarse_wait_s : dut.dead_time();
    rate_expected_hz = counted_rate(rate_in_hz, window_s, dut.dead_time(), dut.paralyzable);
    error_pct = 100.0 * (rate_counted_hz > rate_expected_hz ? rate_counted_hz - rate_expected_hz
                                                            : rate_expected_hz - rate_counted_hz) / rate_expected_hz;
    $display("mean_step_v = %.9e", rise_v / landings);
    $display("rate_in_hz = %.9e", rate_in_hz);
    $display("rate_counted_hz = %.9e", rate_counted_hz);
    $display("rate_expected_hz = %.9e", rate_expected_hz);
    if (range) $display("hold_error_pct = %.6f", error_pct);
    else $display("dead_time_error_pct = %.6f", error_pct);
  endtask

  // MODE
  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "bogtally_tb: give +mode=staircase or +mode=poisson");
    wait (dut.loaded);
    vdd = dut.vdd0_v;
    void'($value$plusargs("vdd=%f", vdd));

    if (mode == "staircase") run_staircase();
    else if (mode == "poisson") run_poisson();
    else $fatal(1, "bogtally_tb: unknown mode %s, use staircase or poisson", mode);

    check_logic();
    $finish(0);
  end

endmodule
