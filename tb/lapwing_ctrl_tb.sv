// Controller bench around the track-and-hold model

module lapwing_ctrl_tb;

  timeunit 1ns;
  timeprecision 1ps;

  // Period and edges, in ns
  localparam real PERIOD     = 100.0;
  localparam real PHI2_RISE  = 50.0;
  localparam real HOLD_READ  = 97.0;
  localparam real INPUT_STEP = 75.0;
  localparam real IN_PHI1    = 46.9;

  // Staircase input
  localparam real INPUT_COMMON    = 0.9;
  localparam real INPUT_LOW       = 0.15;
  localparam real INPUT_STEP_SIZE = 0.01;
  localparam int  INPUT_LEVELS    = 31;

  // Tolerance terms
  localparam real BOLTZMANN    = 1.380649e-23;
  localparam real SUPPLY       = 1.8;
  localparam real SIDE_SWING   = 0.25;
  localparam real TRACK_TIME   = 45e-9;
  localparam real FIRST_READ   = 47e-9;
  localparam real LAST_READ    = 1047e-9;
  localparam real NOISE_SIGMAS = 5.0;
  localparam real MARGIN       = 10e-6;

  // Mode codes
  localparam logic [1:0] NORMAL    = 2'b00;
  localparam logic [1:0] ZERO      = 2'b01;
  localparam logic [1:0] LONG_HOLD = 2'b10;
  localparam logic [1:0] RESERVED  = 2'b11;
  localparam int LONG_HOLD_PERIODS = 64;

  // Checks
  localparam int EDGE_ONLY       = 0;
  localparam int LEGAL_LEVEL     = 1;
  localparam int KNOWN_LEVEL     = 2;
  localparam int MODE_LEVELS     = 3;
  localparam int RESET_LEVELS    = 4;
  localparam int LONG_HOLD_START = 5;
  localparam int LONG_HOLD_SPACE = 6;
  localparam int NORMAL_HELD     = 7;
  localparam int ZERO_HELD       = 8;
  localparam int CONSTANT_HELD   = 9;
  localparam int TOLERANCE       = 10;
  localparam int RECORD          = 11;
  localparam int CHECKS          = 12;
  localparam int PRINT_LIMIT     = 10;

  string check_names [CHECKS];
  int    check_count [CHECKS];
  int    fail_count  [CHECKS];

  logic       phi1, phi1e, phi2;
  logic       rst_n;
  logic [1:0] test;
  logic       track_en, zero_en;
  real        vinp, vinn;
  wire real   voutp, voutn;

  lapwing_ctrl ctrl (
    .phi2(phi2), .rst_n(rst_n), .test(test), .track_en(track_en), .zero_en(zero_en)
  );

  lapwing_th_model model (
    .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .track_en(track_en), .zero_en(zero_en),
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn)
  );

  // Model parameters and tolerances
  real vcm, gain_db, beta, alpha, zeta, omega_n, rsource, ron0, ron1, ron2, cs, cp, temp_k;
  real noise_sigma, gain_error, tau_max, track_residual, settle_residual;
  real zero_tolerance;

  // Reference of the levels
  int         edge_index;
  real        last_rise;
  bit         reset_since_edge;
  bit         previous_reset;
  bit         in_reset_history [2];
  logic [1:0] pin_history [2];
  logic       previous_track;
  bit         gap_valid;
  int         gap;
  bit         seen_edge_in_reset;

  // Held-output state
  int   period_index;
  real  input_sample;
  logic phase_track, phase_zero;
  real  held_anchor;
  bit   anchor_valid;
  real  worst_normal, worst_zero, worst_constant;

  // Levels record
  int  record_file;
  int  record_long_hold;
  int  record_zero;
  bit  recording_long_hold;
  bit  long_hold_recorded;

  // Name the checks
  initial begin
    check_names[EDGE_ONLY]       = "levels change only at phi2 rising";
    check_names[LEGAL_LEVEL]     = "levels are ones that a mode gives";
    check_names[KNOWN_LEVEL]     = "no unknown level after the first edge in reset";
    check_names[MODE_LEVELS]     = "levels follow the mode at the third edge after a pin change";
    check_names[RESET_LEVELS]    = "normal levels at each edge in reset";
    check_names[LONG_HOLD_START] = "a long-hold starts with its track period";
    check_names[LONG_HOLD_SPACE] = "one track period in every 64 of a long-hold";
    check_names[NORMAL_HELD]     = "held output equals the sampled input";
    check_names[ZERO_HELD]       = "zero-input held output within the noise of 0";
    check_names[CONSTANT_HELD]   = "held output constant without a track phase";
    check_names[TOLERANCE]       = "tolerances small enough to show a wrong sample";
    check_names[RECORD]          = "levels record long enough";
    for (int i = 0; i < CHECKS; i++) begin
      check_count[i] = 0;
      fail_count[i]  = 0;
    end
  end

  // Count one check and report its failure
  task automatic check(input int id, input bit ok, input string what);
    check_count[id]++;
    if (!ok) begin
      fail_count[id]++;
      if (fail_count[id] <= PRINT_LIMIT)
        $display("FAIL %.1f ns: %s: %s", $realtime, check_names[id], what);
      if (fail_count[id] == PRINT_LIMIT)
        $display("     further failures of this check are counted only");
    end
  endtask

  // Read one parameter of the model's file
  task automatic read_parameter(input string path, input string wanted, output real value);
    int    file;
    string line;
    string name;
    int    split;
    bit    found;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %s", path);
    found = 0;
    while (!found && $fgets(line, file)) begin

      // Split a name = value line at its equals sign, skipping comments
      split = 0;
      while (split < line.len() && line[split] != "=")
        split++;
      name = "";
      if (line[0] != "*" && split > 0 && split < line.len() - 1)
        if ($sscanf(line.substr(0, split - 1), "%s", name) != 1)
          name = "";

      // Read the wanted value
      if (name == wanted) begin
        if ($sscanf(line.substr(split + 1, line.len() - 1), "%f", value) != 1)
          $fatal(1, "cannot read %s in %s", wanted, path);
        found = 1;
      end
    end
    $fclose(file);
    if (!found)
      $fatal(1, "no %s in %s", wanted, path);
  endtask

  function automatic real ron(input real v);
    return ron0 + ron1 * (v - vcm) + ron2 * (v - vcm) * (v - vcm);
  endfunction

  // Largest step-response residual from the first hold read on
  // Integrates H(s) numerically, independent of the model's closed form, in steps of 1/50 of the
  // fastest time constant.
  function automatic real step_residual(input real first, input real last);
    real pole, dt, t, worst;
    real y1, y2, v2;
    real k1a, k1b, k1c, k2a, k2b, k2c, k3a, k3b, k3c, k4a, k4b, k4c;

    pole = alpha * omega_n;
    dt = 0.02 / ((pole > omega_n) ? pole : omega_n);
    y1 = 0.0;
    y2 = 0.0;
    v2 = 0.0;
    worst = 0.0;
    t = 0.0;
    while (t < last) begin
      k1a = pole * (1.0 - y1);
      k1b = v2;
      k1c = omega_n * omega_n * (y1 - y2) - 2.0 * zeta * omega_n * v2;
      k2a = pole * (1.0 - (y1 + dt / 2 * k1a));
      k2b = v2 + dt / 2 * k1c;
      k2c = omega_n * omega_n * ((y1 + dt / 2 * k1a) - (y2 + dt / 2 * k1b))
            - 2.0 * zeta * omega_n * (v2 + dt / 2 * k1c);
      k3a = pole * (1.0 - (y1 + dt / 2 * k2a));
      k3b = v2 + dt / 2 * k2c;
      k3c = omega_n * omega_n * ((y1 + dt / 2 * k2a) - (y2 + dt / 2 * k2b))
            - 2.0 * zeta * omega_n * (v2 + dt / 2 * k2c);
      k4a = pole * (1.0 - (y1 + dt * k3a));
      k4b = v2 + dt * k3c;
      k4c = omega_n * omega_n * ((y1 + dt * k3a) - (y2 + dt * k3b))
            - 2.0 * zeta * omega_n * (v2 + dt * k3c);
      y1 += dt / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
      y2 += dt / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
      v2 += dt / 6 * (k1c + 2 * k2c + 2 * k3c + k4c);
      t += dt;
      if (t >= first && (y2 - 1.0 > worst || 1.0 - y2 > worst))
        worst = (y2 > 1.0) ? y2 - 1.0 : 1.0 - y2;
    end
    return worst;
  endfunction

  // Tolerance of a held value against its sample
  // Gain error and settling residual scale with the value, the track residual and 5 sigma of kT/C
  // noise do not, and 10 uV covers the integration.
  function automatic real normal_tolerance(input real value);
    real size;
    size = (value < 0.0) ? -value : value;
    return size * (gain_error + settle_residual) + track_residual + NOISE_SIGMAS * noise_sigma
           + MARGIN;
  endfunction

  // Tolerance of a held value against the previous held value
  function automatic real constant_tolerance(input real value);
    real size;
    size = (value < 0.0) ? -value : value;
    return 2.0 * size * settle_residual + MARGIN;
  endfunction

  // Staircase level of one period
  // The sign alternates and the size steps through 31 levels from 0.15 V, so consecutive samples
  // differ by at least 0.3 V and no sample comes near 0.
  function automatic real staircase(input int period);
    real size;
    size = INPUT_LOW + INPUT_STEP_SIZE * (period % INPUT_LEVELS);
    return (period % 2 == 1) ? -size : size;
  endfunction

  function automatic string levels_text(input logic track, input logic zero);
    return $sformatf("(%b, %b)", track, zero);
  endfunction

  // Expected levels for a mode, a long-hold run and the reset state
  function automatic logic [1:0] expected_levels(input bit in_reset, input logic [1:0] mode,
                                                 input int run);
    if (in_reset)
      return 2'b10;
    case (mode)
      ZERO:      return 2'b11;
      LONG_HOLD: return {((run - 1) % LONG_HOLD_PERIODS == 0) ? 1'b1 : 1'b0, 1'b0};
      default:   return 2'b10;
    endcase
  endfunction

  // Read the parameters and derive the tolerances
  // The tolerances come from the model's own parameters:
  //   noise_sigma     sqrt(2 k temp_k (cs + cp)) / cs, the sampled kT/C noise, differential
  //   gain_error      1 / (1 + a0 beta), the closed loop's static error
  //   settle_residual largest |1 - s(t)| from 47 ns after phi2 rising (the first read) to 1047 ns
  //   track_residual  2 x 1.8 V exp(-45 ns / tau_max), a bottom plate starting anywhere in the
  //                   supply and tracking for 45 ns with the slowest tau over the input range
  // A normal held value must lie within |v| (gain_error + settle_residual) + track_residual
  // + 5 noise_sigma of its sample v, a zero-input value within track_residual + 5 noise_sigma of 0.
  initial begin
    string path;
    real ron_worst, vertex;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params=PATH given");
    read_parameter(path, "vcm", vcm);
    read_parameter(path, "gain_db", gain_db);
    read_parameter(path, "beta", beta);
    read_parameter(path, "alpha", alpha);
    read_parameter(path, "zeta", zeta);
    read_parameter(path, "omega_n", omega_n);
    read_parameter(path, "rsource", rsource);
    read_parameter(path, "ron0", ron0);
    read_parameter(path, "ron1", ron1);
    read_parameter(path, "ron2", ron2);
    read_parameter(path, "cs", cs);
    read_parameter(path, "cp", cp);
    read_parameter(path, "temp_k", temp_k);
    if (cs <= 0.0 || omega_n <= 0.0 || alpha <= 0.0 || zeta <= 0.0 || beta <= 0.0)
      $fatal(1, "parameters out of range in %s", path);

    // Find the slowest track over the full-scale range of each side
    ron_worst = ron(vcm - SIDE_SWING);
    if (ron(vcm + SIDE_SWING) > ron_worst)
      ron_worst = ron(vcm + SIDE_SWING);
    if (ron2 < 0.0) begin
      vertex = vcm - ron1 / (2.0 * ron2);
      if (vertex > vcm - SIDE_SWING && vertex < vcm + SIDE_SWING && ron(vertex) > ron_worst)
        ron_worst = ron(vertex);
    end
    tau_max = (rsource + ron_worst) * cs;

    noise_sigma     = $sqrt(2.0 * BOLTZMANN * temp_k * (cs + cp)) / cs;
    gain_error      = 1.0 / (1.0 + $pow(10.0, gain_db / 20.0) * beta);
    track_residual  = 2.0 * SUPPLY * $exp(-TRACK_TIME / tau_max);
    settle_residual = step_residual(FIRST_READ, LAST_READ);
    zero_tolerance  = track_residual + NOISE_SIGMAS * noise_sigma + MARGIN;
    $display("tolerances: noise sigma %.1f uV, gain error %.2e, settling residual %.2e",
             noise_sigma * 1e6, gain_error, settle_residual);
    $display("tolerances: track residual %.2e V, tau_max %.1f ps", track_residual, tau_max * 1e12);
    $display("tolerances: %.3f mV at full input, %.3f mV in zero-input",
             normal_tolerance(0.45) * 1e3, zero_tolerance * 1e3);

    // Check that a wrong sample stands out
    // Consecutive samples differ by at least 0.3 V and no input is nearer 0 than 0.15 V.
    check(TOLERANCE, normal_tolerance(0.45) < 0.1 && zero_tolerance < 0.05,
          $sformatf("expected below 100 mV and 50 mV, got %.3f mV and %.3f mV",
                    normal_tolerance(0.45) * 1e3, zero_tolerance * 1e3));
  end

  // Drive the clocks
  // phi1 and phi1e rise at 2 ns, phi1e falls at 47 ns, phi1 at 48 ns, phi2 rises at 50 ns and
  // falls at 98 ns. The sampled input and the levels of the track phase are taken at phi1e falling.
  initial begin
    phi1  = 1'b0;
    phi1e = 1'b0;
    phi2  = 1'b0;
    forever begin
      #2  phi1 = 1'b1;
          phi1e = 1'b1;
      #45 phi1e = 1'b0;
          input_sample = vinp - vinn;
          phase_track = track_en;
          phase_zero = zero_en;
      #1  phi1 = 1'b0;
      #2  phi2 = 1'b1;
      #48 phi2 = 1'b0;
      #2;
    end
  end

  // Step the input once a period during hold
  initial begin
    period_index = 0;
    vinp = INPUT_COMMON + staircase(0) / 2;
    vinn = INPUT_COMMON - staircase(0) / 2;
    #(INPUT_STEP);
    forever begin
      vinp = INPUT_COMMON + staircase(period_index + 1) / 2;
      vinn = INPUT_COMMON - staircase(period_index + 1) / 2;
      #(PERIOD);
    end
  end

  // Keep the period count
  always @(posedge phi1)
    period_index = $rtoi($realtime / PERIOD);

  // Note every fall of rst_n between edges
  always @(negedge rst_n)
    reset_since_edge = 1'b1;

  // Check that the levels change only at phi2 rising
  always @(track_en or zero_en) begin
    check(EDGE_ONLY, $realtime == last_rise,
          $sformatf("expected no change away from phi2 rising (last at %.1f ns), got %s",
                    last_rise, levels_text(track_en, zero_en)));
    if (seen_edge_in_reset) begin
      check(KNOWN_LEVEL, !($isunknown(track_en) || $isunknown(zero_en)),
            $sformatf("expected known levels, got %s", levels_text(track_en, zero_en)));
      check(LEGAL_LEVEL, !(track_en === 1'b0 && zero_en === 1'b1),
            $sformatf("expected (1, 0), (1, 1) or (0, 0), got %s", levels_text(track_en, zero_en)));
    end
  end

  // Advance the reference at each phi2 rising edge
  // The reference follows the pins, sampled at each phi2 rising edge, and the reset. The controller
  // is in reset at an edge when rst_n was low at any time since the edge before the last one (its
  // two-flop reset synchroniser). Out of reset, the mode at an edge is the pin code sampled two
  // edges before it, so a pin change reaches the levels at the third edge after it, as the
  // datasheet's Modes section states: two synchroniser flops and the level register. A long-hold
  // run counts the consecutive edges in that mode, and its first edge is a track period.
  bit         reset_now, in_reset;
  logic [1:0] mode;
  logic [1:0] expected;
  int         run;

  initial begin
    edge_index = -1;
    last_rise = -1.0;
    reset_since_edge = 1'b1;
    previous_reset = 1'b1;
    for (int i = 0; i < 2; i++) begin
      in_reset_history[i] = 1'b1;
      pin_history[i] = NORMAL;
    end
    run = 0;
    mode = NORMAL;
    previous_track = 1'b1;
    gap_valid = 1'b0;
    gap = 0;
    seen_edge_in_reset = 1'b0;
    record_long_hold = 0;
    record_zero = 0;
    recording_long_hold = 1'b0;
    long_hold_recorded = 1'b0;
    anchor_valid = 1'b0;
    worst_normal = 0.0;
    worst_zero = 0.0;
    worst_constant = 0.0;
  end

  always @(posedge phi2) begin
    last_rise = $realtime;
    edge_index++;

    // Shift the pin and reset histories
    reset_now = reset_since_edge || (rst_n !== 1'b1);
    reset_since_edge = (rst_n !== 1'b1);
    in_reset = reset_now || previous_reset;
    previous_reset = reset_now;
    mode = in_reset_history[1] ? NORMAL : pin_history[1];
    pin_history[1] = pin_history[0];
    pin_history[0] = test;
    in_reset_history[1] = in_reset_history[0];
    in_reset_history[0] = in_reset;

    // Count the long-hold run
    run = (!in_reset && mode == LONG_HOLD) ? run + 1 : 0;
    expected = expected_levels(in_reset, mode, run);
    if (reset_now)
      seen_edge_in_reset = 1'b1;

    // Read the registered levels after the edge
    #1;
    if (seen_edge_in_reset)
      check_edge();
  end

  // Check the levels of one edge
  task automatic check_edge();
    logic [1:0] levels;

    levels = {track_en, zero_en};
    check(KNOWN_LEVEL, !($isunknown(track_en) || $isunknown(zero_en)),
          $sformatf("expected known levels, got %s", levels_text(track_en, zero_en)));
    check(LEGAL_LEVEL, levels !== 2'b01,
          $sformatf("expected (1, 0), (1, 1) or (0, 0), got %s", levels_text(track_en, zero_en)));

    // Compare with the reference
    if (in_reset)
      check(RESET_LEVELS, levels === 2'b10,
            $sformatf("expected (1, 0) in reset, got %s", levels_text(track_en, zero_en)));
    else
      check(MODE_LEVELS, levels === expected,
            $sformatf("edge %0d, mode %b, long-hold edge %0d: expected %s, got %s", edge_index,
                      mode, run, levels_text(expected[1], expected[0]),
                      levels_text(track_en, zero_en)));

    // Check the first edge of a long-hold
    if (run == 1)
      check(LONG_HOLD_START, track_en === 1'b1,
            $sformatf("expected track_en 1 at the first long-hold edge, got %b", track_en));

    // Check the spacing of the track periods in a long-hold
    if (run > 1 && gap_valid && track_en === 1'b1 && previous_track === 1'b0)
      check(LONG_HOLD_SPACE, gap == LONG_HOLD_PERIODS - 1,
            $sformatf("expected 63 periods without track between two track periods, got %0d", gap));
    if (run == 0) begin
      gap_valid = 1'b0;
    end else if (track_en === 1'b1) begin
      gap_valid = 1'b1;
      gap = 0;
    end else begin
      gap++;
    end
    previous_track = track_en;

    // Record the levels of a steady zero-input and of the first long-hold
    if (!in_reset && mode == ZERO) begin
      $fdisplay(record_file, "zero_input %0d %b %b", edge_index, track_en, zero_en);
      record_zero++;
    end
    if (!long_hold_recorded && run == 1)
      recording_long_hold = 1'b1;
    if (recording_long_hold && run == 0) begin
      recording_long_hold = 1'b0;
      long_hold_recorded = 1'b1;
    end
    if (recording_long_hold) begin
      $fdisplay(record_file, "long_hold %0d %b %b", edge_index, track_en, zero_en);
      record_long_hold++;
    end
  endtask

  // Check the held output 1 ns before phi2 falls
  // The mode of a period is the levels of its track phase, read at phi1e falling.
  always @(posedge phi2) begin
    real held;

    #(HOLD_READ - PHI2_RISE);
    held = voutp - voutn;
    if (phase_track === 1'b1 && phase_zero === 1'b0) begin
      check(NORMAL_HELD, held - input_sample <= normal_tolerance(input_sample)
                         && input_sample - held <= normal_tolerance(input_sample),
            $sformatf("expected %.6f V within %.3f mV, got %.6f V", input_sample,
                      normal_tolerance(input_sample) * 1e3, held));
      worst_normal = largest(worst_normal, held - input_sample);
      held_anchor = held;
      anchor_valid = 1'b1;
    end else if (phase_track === 1'b1 && phase_zero === 1'b1) begin
      check(ZERO_HELD, held <= zero_tolerance && -held <= zero_tolerance,
            $sformatf("expected 0 within %.3f mV with the input at %.3f V, got %.6f V",
                      zero_tolerance * 1e3, input_sample, held));
      worst_zero = largest(worst_zero, held);
      held_anchor = held;
      anchor_valid = 1'b1;
    end else if (phase_track === 1'b0 && anchor_valid) begin
      check(CONSTANT_HELD, held - held_anchor <= constant_tolerance(held_anchor)
                           && held_anchor - held <= constant_tolerance(held_anchor),
            $sformatf("expected the last held %.6f V within %.3f mV, got %.6f V", held_anchor,
                      constant_tolerance(held_anchor) * 1e3, held));
      worst_constant = largest(worst_constant, held - held_anchor);
    end
  end

  function automatic real largest(input real worst, input real error);
    if (error < 0.0)
      error = -error;
    return (error > worst) ? error : worst;
  endfunction

  // Wait for an offset into a period
  task automatic wait_until(input int period, input real offset);
    real target;
    target = period * PERIOD + offset;
    if (target <= $realtime)
      $fatal(1, "schedule error: %.1f ns is not after %.1f ns", target, $realtime);
    #(target - $realtime);
  endtask

  function automatic int this_period();
    return $rtoi($realtime / PERIOD);
  endfunction

  // Change the pins some periods on
  task automatic change_pins(input logic [1:0] code, input int periods, input real offset);
    wait_until(this_period() + periods, offset);
    $display("%.1f ns: test %b -> %b, %.1f ns into period %0d", $realtime, test, code, offset,
             this_period());
    test = code;
  endtask

  // Pulse the reset some periods on
  task automatic pulse_reset(input int periods, input real fall, input int length, input real rise);
    int start;
    wait_until(this_period() + periods, fall);
    start = this_period();
    $display("%.1f ns: rst_n falls %.1f ns into period %0d, test %b, levels %s", $realtime, fall,
             start, test, levels_text(track_en, zero_en));
    rst_n = 1'b0;
    wait_until(start + length, rise);
    $display("%.1f ns: rst_n rises %.1f ns into period %0d", $realtime, rise, this_period());
    rst_n = 1'b1;
  endtask

  // Run the schedule
  // The mode sequence 00 01 00 10 00 11 01 10 01 11 10 11 00 holds each of the 12 ordered pairs
  // of codes once. The changes fall at offsets unrelated to phi2, the first inside phi1.
  initial begin
    string record_path;
    int total_checks, total_failures;

    if (!$value$plusargs("record=%s", record_path))
      record_path = "lapwing_ctrl_levels.txt";
    record_file = $fopen(record_path, "w");
    if (record_file == 0)
      $fatal(1, "cannot write the levels record %s", record_path);

    // Start in reset
    rst_n = 1'b0;
    test = NORMAL;
    $display("0.0 ns: rst_n low, test 00");
    wait_until(3, 23.3);
    rst_n = 1'b1;
    $display("%.1f ns: rst_n rises", $realtime);

    // Run every change between two modes
    // The first long-hold lasts 140 periods for the levels record, the others 70 and 90.
    change_pins(ZERO, 12, 46.9);
    change_pins(NORMAL, 12, 13.7);
    change_pins(LONG_HOLD, 12, 71.3);
    change_pins(NORMAL, 140, 88.1);
    change_pins(RESERVED, 12, 31.4);
    change_pins(ZERO, 12, 97.2);
    change_pins(LONG_HOLD, 12, 2.5);
    change_pins(ZERO, 70, 49.3);
    change_pins(RESERVED, 12, 60.6);
    change_pins(LONG_HOLD, 12, 5.8);
    change_pins(RESERVED, 90, 82.4);
    change_pins(NORMAL, 12, 46.9);

    // Reset inside phi1 in every mode
    // rst_n falls at 46.9 ns, 1.1 ns before phi1 falls, with the long-hold away from its track
    // period, and rises at a different point each time.
    pulse_reset(10, IN_PHI1, 1, 23.3);
    change_pins(ZERO, 12, 33.3);
    pulse_reset(10, IN_PHI1, 2, 46.9);
    change_pins(LONG_HOLD, 12, 33.3);
    pulse_reset(30, IN_PHI1, 3, 71.8);
    change_pins(RESERVED, 12, 33.3);
    pulse_reset(10, IN_PHI1, 1, 99.1);

    // Reset inside phi1 of a long-hold's second track period
    // The change at 64.2 ns is sampled at the next edge and the first long-hold edge is two edges
    // later, so the second track phase falls 68 periods on.
    change_pins(LONG_HOLD, 12, 64.2);
    pulse_reset(68, IN_PHI1, 2, 12.5);

    // Reset pulse inside phi1 that ends before phi2 rises
    pulse_reset(20, IN_PHI1, 0, 49.0);

    // Reset at other points of the period
    pulse_reset(20, 5.5, 1, 62.2);
    change_pins(ZERO, 8, 77.7);
    pulse_reset(10, 49.5, 2, 3.1);
    pulse_reset(10, 62.2, 1, 98.5);
    change_pins(LONG_HOLD, 6, 91.1);
    pulse_reset(40, 98.5, 3, 50.5);

    // Change the pins inside a reset
    change_pins(NORMAL, 20, 40.4);
    wait_until(this_period() + 6, 17.2);
    rst_n = 1'b0;
    $display("%.1f ns: rst_n falls, test %b", $realtime, test);
    change_pins(ZERO, 1, 66.6);
    wait_until(this_period() + 2, 88.8);
    rst_n = 1'b1;
    $display("%.1f ns: rst_n rises", $realtime);
    change_pins(NORMAL, 12, 46.9);
    wait_until(this_period() + 12, 0.5);

    // Check that the record is long enough
    check(RECORD, record_long_hold >= LONG_HOLD_PERIODS + 1,
          $sformatf("expected at least 65 long-hold edges, got %0d", record_long_hold));
    check(RECORD, record_zero >= 10,
          $sformatf("expected at least 10 zero-input edges, got %0d", record_zero));
    $fclose(record_file);

    // Report the largest held errors and every check
    $display("held output: largest error %.3f mV from the sample, %.3f mV from 0 in zero-input,",
             worst_normal * 1e3, worst_zero * 1e3);
    $display("held output: %.4f mV from the last held value without a track phase",
             worst_constant * 1e3);
    total_checks = 0;
    total_failures = 0;
    for (int i = 0; i < CHECKS; i++) begin
      $display("check: %s, %0d checks, %0d failures", check_names[i], check_count[i],
               fail_count[i]);
      total_checks += check_count[i];
      total_failures += fail_count[i];
    end
    for (int i = 0; i < CHECKS; i++)
      if (fail_count[i] > 0)
        $display("failed check: %s, %0d of %0d", check_names[i], fail_count[i], check_count[i]);
    $display("result: checks %0d failures %0d", total_checks, total_failures);
    $finish;
  end

endmodule
