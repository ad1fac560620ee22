// lapwing-hold real-number model

module lapwing_th_model #(
  // Time between output updates while a hold settles (ns), shorter than the output short
  parameter real OUTPUT_STEP = 0.01
) (
  input  logic phi1,
  input  logic phi1e,
  input  logic phi2,
  input  logic track_en,
  input  logic zero_en,
  input  real  vinp,
  input  real  vinn,
  output real  voutp,
  output real  voutn
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real NANOSECOND = 1.0e-9;
  localparam integer PARAMETER_COUNT = 15;

  // The partial fractions of the step response lose about 2e-16 / |d| where the real pole
  // meets the pair (d near 0). There the response splits an overdamped pair into its two real
  // poles, which loses 2e-16 / h, or sums a Taylor series near the triple pole.
  localparam real COINCIDENCE = 1.0e-4;
  localparam real SPLIT = 1.0e-2;

  // Normalized time after which the step response equals 1 to double precision
  localparam real SETTLED_RATES = 60.0;

  // Slewing loop: largest normalized Runge-Kutta step, terms of the exact maps' series, and the
  // relative difference at which a span counts as one output step
  localparam real SLEW_STEP = 0.01;
  localparam integer TAYLOR_TERMS = 20;
  localparam real GRID_TOLERANCE = 1.0e-6;

  // Parameters
  real vcm, gain_db, beta, alpha, zeta, omega_n, rsource, ron0, ron1, ron2, cs, cp, temp_k;
  real hold_delay, slew_rate;
  real values [PARAMETER_COUNT];
  bit [PARAMETER_COUNT - 1:0] found;
  bit ready = 0;
  integer seed = 1;

  // Derived constants
  real closed_gain, noise_rms, horizon;
  real q, k, d, h;
  real integrator_gain, inner_square, inner_damping, slew_limit, grid_step;
  real free_map [12], clipped_map [12];

  // Slewing loop state: integrator, output and its slope, at a normalized time
  real slew_x, slew_y, slew_slope, slew_time, slew_horizon;
  bit slewing = 0;

  // Track and hold state
  real xp, xn, inp_level, inn_level;
  real sample, target;
  realtime last_update, hold_start;
  bit tracking = 0, zero_phase = 0, sampled = 0, shorted = 0, moving = 0;

  // Parameter file

  function automatic string parameter_name(input integer index);
    case (index)
      0:  return "vcm";
      1:  return "gain_db";
      2:  return "beta";
      3:  return "alpha";
      4:  return "zeta";
      5:  return "omega_n";
      6:  return "rsource";
      7:  return "ron0";
      8:  return "ron1";
      9:  return "ron2";
      10: return "cs";
      11: return "cp";
      12: return "temp_k";
      13: return "hold_delay";
      14: return "slew_rate";
      default: return "";
    endcase
  endfunction

  task automatic set_parameter(input string path, input integer line_number, input string name,
                               input real value);
    integer index, match;
    match = -1;
    for (index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_name(index) == name)
        match = index;
    if (match < 0)
      $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
    if (found[match])
      $fatal(1, "%s line %0d: %s given twice", path, line_number, name);
    found[match] = 1;
    values[match] = value;
  endtask

  task automatic read_parameters(input string path);
    integer fd, index, line_number, position, equals;
    string line, name, extra, missing;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open parameter file %s", path);
    line_number = 0;
    found = '0;

    while ($fgets(line, fd) > 0) begin
      line_number++;

      // Skip blank and comment lines
      if ($sscanf(line, "%s", name) < 1)
        continue;
      if (name[0] == "*")
        continue;

      // Split at the first equals sign
      equals = -1;
      for (position = line.len() - 1; position >= 0; position--)
        if (line[position] == "=")
          equals = position;
      if (equals <= 0 || equals >= line.len() - 1)
        $fatal(1, "%s line %0d: not a name = value line", path, line_number);
      if ($sscanf(line.substr(0, equals - 1), "%s%s", name, extra) != 1)
        $fatal(1, "%s line %0d: not a single name before =", path, line_number);
      if ($sscanf(line.substr(equals + 1, line.len() - 1), "%f%s", value, extra) != 1)
        $fatal(1, "%s line %0d: value of %s is not a number", path, line_number, name);
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "%s line %0d: value of %s is not finite", path, line_number, name);
      set_parameter(path, line_number, name, value);
    end
    $fclose(fd);

    // Name every missing parameter
    missing = "";
    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!found[index])
        missing = {missing, " ", parameter_name(index)};
    if (missing != "")
      $fatal(1, "%s: missing parameters:%s", path, missing);

    vcm = values[0];
    gain_db = values[1];
    beta = values[2];
    alpha = values[3];
    zeta = values[4];
    omega_n = values[5];
    rsource = values[6];
    ron0 = values[7];
    ron1 = values[8];
    ron2 = values[9];
    cs = values[10];
    cp = values[11];
    temp_k = values[12];
    hold_delay = values[13];
    slew_rate = values[14];
  endtask

  task automatic check_parameters;
    if (!(vcm > 0.0))      $fatal(1, "vcm %g V is not above 0", vcm);
    if (!(gain_db > 0.0))  $fatal(1, "gain_db %g is not above 0", gain_db);
    if (!(beta > 0.0 && beta <= 1.0)) $fatal(1, "beta %g is not in (0, 1]", beta);
    if (!(alpha > 0.0))    $fatal(1, "alpha %g is not above 0", alpha);
    if (!(zeta > 0.0))     $fatal(1, "zeta %g is not above 0", zeta);
    if (!(omega_n > 0.0))  $fatal(1, "omega_n %g rad/s is not above 0", omega_n);
    if (!(rsource >= 0.0)) $fatal(1, "rsource %g ohm is negative", rsource);
    if (!(ron0 > 0.0))     $fatal(1, "ron0 %g ohm is not above 0", ron0);
    if (!(cs > 0.0))       $fatal(1, "cs %g F is not above 0", cs);
    if (!(cp > 0.0))       $fatal(1, "cp %g F is not above 0", cp);
    if (!(temp_k > 0.0))   $fatal(1, "temp_k %g K is not above 0", temp_k);
    if (!(hold_delay >= 0.0)) $fatal(1, "hold_delay %g s is negative", hold_delay);
    if (!(slew_rate > 0.0)) $fatal(1, "slew_rate %g V/s is not above 0", slew_rate);
  endtask

  // Closed-loop step response

  // e^(-zeta t) c(t) and e^(-zeta t) sn(t), where c'' = -q c, c(0) = 1 and sn' = c, sn(0) = 0
  function automatic real damped_cosine(input real t);
    if (q > 0.0)
      return $exp(-zeta * t) * $cos($sqrt(q) * t);
    if (q == 0.0)
      return $exp(-zeta * t);
    return ($exp(-(zeta - h) * t) + $exp(-(zeta + h) * t)) / 2.0;
  endfunction

  function automatic real damped_sine(input real t);
    if (q > 0.0)
      return $exp(-zeta * t) * $sin($sqrt(q) * t) / $sqrt(q);
    if (q == 0.0)
      return $exp(-zeta * t) * t;

    // Use sinh while h t is small, where the difference of exponentials cancels
    if (h * t < 1.0)
      return $exp(-zeta * t) * $sinh(h * t) / h;
    return ($exp(-(zeta - h) * t) - $exp(-(zeta + h) * t)) / (2.0 * h);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // (e^(m t) - 1) / m times e^(-alpha t)
  function automatic real ramp_exponential(input real m, input real t);
    real x;
    x = m * t;
    if (x < 1.0e-3 && x > -1.0e-3)
      return $exp(-alpha * t) * t * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0
                                     + x * x * x * x / 120.0);
    return ($exp(-(alpha - m) * t) - $exp(-alpha * t)) / m;
  endfunction

  // Unit step response at normalized time t = omega_n times seconds
  function automatic real unit_step(input real t);
    real c, sn, second_order, lagged, term, previous, current, next_term, total;
    integer j;
    if (t <= 0.0)
      return 0.0;
    c = damped_cosine(t);
    sn = damped_sine(t);

    // Write the response as the complex pair's step less the pair's impulse response
    // convolved with e^(-alpha t)
    second_order = 1.0 - c - zeta * sn;
    if (d >= COINCIDENCE || d <= -COINCIDENCE) begin
      lagged = ($exp(-alpha * t) + k * sn - c) / d;
    end else if (q < 0.0 && h >= SPLIT) begin
      lagged = (ramp_exponential(k + h, t) - ramp_exponential(k - h, t)) / (2.0 * h);
    end else begin

      // Sum the Taylor series of the convolution near the triple pole, where k and q are small
      // and its terms fall like (2 k t)^j / j!
      previous = 0.0;
      current = t;
      total = t * t / 2.0;
      for (j = 1; j < 400; j++) begin
        next_term = (2.0 * k * t * j * current - d * t * t * previous) / ((j + 1) * j);
        previous = current;
        current = next_term;
        term = t * current / (j + 2);
        total += term;
        if (magnitude(term) < 1.0e-18 * magnitude(total)
            && magnitude(previous * t) < 1.0e-17 * magnitude(total))
          break;
      end
      lagged = $exp(-alpha * t) * total;
    end
    return second_order - lagged;
  endfunction

  task automatic prepare_response;
    real slowest;
    closed_gain = 1.0 / (1.0 + 1.0 / ($pow(10.0, gain_db / 20.0) * beta));
    noise_rms = $sqrt(2.0 * BOLTZMANN * temp_k * (cs + cp)) / cs;
    q = 1.0 - zeta * zeta;
    k = alpha - zeta;
    d = alpha * alpha - 2.0 * zeta * alpha + 1.0;
    h = q < 0.0 ? $sqrt(-q) : 0.0;
    slowest = zeta - h;
    if (alpha < slowest)
      slowest = alpha;
    horizon = SETTLED_RATES / slowest;

    // Split the loop into an integrator and the second-order section that follows it
    inner_square = 1.0 + 2.0 * zeta * alpha;
    inner_damping = alpha + 2.0 * zeta;
    integrator_gain = alpha / inner_square;
    slew_limit = slew_rate / omega_n;
    prepare_maps;
  endtask

  // Slewing loop

  // The integrator stands for the Miller integrator of the OTA, whose input current is limited
  // by the first stage's tail, so its rate is clipped at the slew rate. The second-order section
  // after it gives the loop the fitted closed-loop response while the rate is not clipped.
  function automatic real integrator_rate(input real y);
    real rate;
    rate = integrator_gain * (target - y);
    if (rate > slew_limit)
      return slew_limit;
    if (rate < -slew_limit)
      return -slew_limit;
    return rate;
  endfunction

  function automatic real output_acceleration(input real x, input real y, input real slope);
    return inner_square * (x - y) - inner_damping * slope;
  endfunction

  // Integration regime at the present state: 0 free, +1 or -1 clipped
  function automatic integer regime;
    real rate;
    rate = integrator_gain * (target - slew_y);
    if (rate > slew_limit)
      return 1;
    if (rate < -slew_limit)
      return -1;
    return 0;
  endfunction

  // Advance the state by one fourth-order Runge-Kutta step
  task automatic runge_kutta(input real step);
    real x1, y1, s1, x2, y2, s2, x3, y3, s3, x4, y4, s4;
    x1 = integrator_rate(slew_y);
    y1 = slew_slope;
    s1 = output_acceleration(slew_x, slew_y, slew_slope);
    x2 = integrator_rate(slew_y + step / 2.0 * y1);
    y2 = slew_slope + step / 2.0 * s1;
    s2 = output_acceleration(slew_x + step / 2.0 * x1, slew_y + step / 2.0 * y1,
                             slew_slope + step / 2.0 * s1);
    x3 = integrator_rate(slew_y + step / 2.0 * y2);
    y3 = slew_slope + step / 2.0 * s2;
    s3 = output_acceleration(slew_x + step / 2.0 * x2, slew_y + step / 2.0 * y2,
                             slew_slope + step / 2.0 * s2);
    x4 = integrator_rate(slew_y + step * y3);
    y4 = slew_slope + step * s3;
    s4 = output_acceleration(slew_x + step * x3, slew_y + step * y3, slew_slope + step * s3);
    slew_x += step / 6.0 * (x1 + 2.0 * x2 + 2.0 * x3 + x4);
    slew_y += step / 6.0 * (y1 + 2.0 * y2 + 2.0 * y3 + y4);
    slew_slope += step / 6.0 * (s1 + 2.0 * s2 + 2.0 * s3 + s4);
  endtask

  // Cover a span by Runge-Kutta steps of at most SLEW_STEP
  task automatic runge_kutta_span(input real span);
    integer count, index;
    count = $rtoi(span / SLEW_STEP) + 1;
    for (index = 0; index < count; index++)
      runge_kutta(span / count);
  endtask

  // Advance the state by one output step with the exact map of its regime
  task automatic map_step(input integer mode);
    real x, y, slope, drive;
    x = slew_x;
    y = slew_y;
    slope = slew_slope;
    if (mode == 0) begin
      slew_x = free_map[0] * x + free_map[1] * y + free_map[2] * slope + free_map[3] * target;
      slew_y = free_map[4] * x + free_map[5] * y + free_map[6] * slope + free_map[7] * target;
      slew_slope = free_map[8] * x + free_map[9] * y + free_map[10] * slope
                   + free_map[11] * target;
    end else begin
      drive = mode * slew_limit;
      slew_x = clipped_map[0] * x + clipped_map[1] * y + clipped_map[2] * slope
               + clipped_map[3] * drive;
      slew_y = clipped_map[4] * x + clipped_map[5] * y + clipped_map[6] * slope
               + clipped_map[7] * drive;
      slew_slope = clipped_map[8] * x + clipped_map[9] * y + clipped_map[10] * slope
                   + clipped_map[11] * drive;
    end
  endtask

  // Advance the state to a normalized time
  // Whole output steps take the exact map of their regime. A step whose regime changes within it,
  // and any part of a step, are taken by Runge-Kutta steps instead.
  task automatic slew_to(input real t);
    real x, y, slope;
    integer mode;
    while (slew_time < t) begin
      if (t - slew_time >= grid_step * (1.0 - GRID_TOLERANCE)) begin
        x = slew_x;
        y = slew_y;
        slope = slew_slope;
        mode = regime();
        map_step(mode);
        if (regime() != mode) begin
          slew_x = x;
          slew_y = y;
          slew_slope = slope;
          runge_kutta_span(grid_step);
        end
        slew_time += grid_step;
        if (magnitude(t - slew_time) < GRID_TOLERANCE * grid_step)
          slew_time = t;
      end else begin
        runge_kutta_span(t - slew_time);
        slew_time = t;
      end
    end
  endtask

  // Exact maps

  // e^(M h) of a 4 x 4 matrix in map_matrix, into map_result: a Taylor series after halving h
  // until the matrix's norm is below one half, then squaring back
  real map_matrix [16], map_result [16], map_term [16], map_product [16];

  task automatic matrix_exponential(input real h);
    integer row, column, inner, order, halvings;
    real norm, sum, step;
    norm = 0.0;
    for (row = 0; row < 4; row++) begin
      sum = 0.0;
      for (column = 0; column < 4; column++)
        sum += magnitude(map_matrix[4 * row + column] * h);
      if (sum > norm)
        norm = sum;
    end
    halvings = 0;
    step = h;
    while (norm > 0.5) begin
      norm /= 2.0;
      step /= 2.0;
      halvings++;
    end

    // Sum the series
    for (row = 0; row < 16; row++) begin
      map_result[row] = (row % 5 == 0) ? 1.0 : 0.0;
      map_term[row] = map_result[row];
    end
    for (order = 1; order <= TAYLOR_TERMS; order++) begin
      for (row = 0; row < 4; row++)
        for (column = 0; column < 4; column++) begin
          sum = 0.0;
          for (inner = 0; inner < 4; inner++)
            sum += map_term[4 * row + inner] * map_matrix[4 * inner + column] * step;
          map_product[4 * row + column] = sum / order;
        end
      for (row = 0; row < 16; row++) begin
        map_term[row] = map_product[row];
        map_result[row] += map_term[row];
      end
    end

    // Square back
    repeat (halvings) begin
      for (row = 0; row < 4; row++)
        for (column = 0; column < 4; column++) begin
          sum = 0.0;
          for (inner = 0; inner < 4; inner++)
            sum += map_result[4 * row + inner] * map_result[4 * inner + column];
          map_product[4 * row + column] = sum;
        end
      for (row = 0; row < 16; row++)
        map_result[row] = map_product[row];
    end
  endtask

  // Fill the maps of the free and the clipped loop over one output step
  // The state is the integrator, the output and its slope, with the drive as a fourth state:
  // the target for the free loop, the clipped rate for the other.
  task automatic prepare_maps;
    integer index;
    grid_step = OUTPUT_STEP * NANOSECOND * omega_n;
    for (index = 0; index < 16; index++)
      map_matrix[index] = 0.0;
    map_matrix[1] = -integrator_gain;
    map_matrix[3] = integrator_gain;
    map_matrix[6] = 1.0;
    map_matrix[8] = inner_square;
    map_matrix[9] = -inner_square;
    map_matrix[10] = -inner_damping;
    matrix_exponential(grid_step);
    for (index = 0; index < 12; index++)
      free_map[index] = map_result[index];
    map_matrix[1] = 0.0;
    map_matrix[3] = 1.0;
    matrix_exponential(grid_step);
    for (index = 0; index < 12; index++)
      clipped_map[index] = map_result[index];
  endtask

  // Start a hold from rest, in closed form unless the integrator's rate would clip
  // Its rate is largest at the start, unless the loop overshoots by more than the step.
  task automatic start_response;
    slewing = integrator_gain * magnitude(target) > slew_limit;
    slew_x = 0.0;
    slew_y = 0.0;
    slew_slope = 0.0;
    slew_time = 0.0;
    slew_horizon = horizon + magnitude(target) / slew_limit;
  endtask

  // Track

  // Follow the levels held since the last update through the first-order lag. Kept static and
  // inline because it runs at every input step of the sine bench.
  real now, span, level, tau;
  task advance;
    now = $realtime;
    if (tracking && now > last_update) begin
      span = (now - last_update) * NANOSECOND;
      level = zero_phase ? vcm : inp_level;
      tau = (rsource + ron0 + (level - vcm) * (ron1 + ron2 * (level - vcm))) * cs;
      if (!(tau > 0.0))
        $fatal(1, "track time constant %g s is not above 0 at %g V", tau, level);
      xp = level + (xp - level) * $exp(-span / tau);
      level = zero_phase ? vcm : inn_level;
      tau = (rsource + ron0 + (level - vcm) * (ron1 + ron2 * (level - vcm))) * cs;
      if (!(tau > 0.0))
        $fatal(1, "track time constant %g s is not above 0 at %g V", tau, level);
      xn = level + (xn - level) * $exp(-span / tau);
    end
    last_update = now;
  endtask

  // Output

  task automatic drive_output;
    real elapsed, difference;
    if (shorted) begin
      difference = 0.0;
    end else begin
      // Hold the output at its start until the flip switches close
      elapsed = (($realtime - hold_start) * NANOSECOND - hold_delay) * omega_n;
      if (elapsed <= 0.0) begin
        difference = 0.0;
      end else if (elapsed >= (slewing ? slew_horizon : horizon)) begin
        difference = target;
        moving = 0;
      end else if (slewing) begin
        slew_to(elapsed);
        difference = slew_y;
      end else begin
        difference = target * unit_step(elapsed);
      end
    end
    voutp = vcm + difference / 2.0;
    voutn = vcm - difference / 2.0;
  endtask

  // Start

  initial begin
    string path;
    if (!(OUTPUT_STEP > 0.0))
      $fatal(1, "OUTPUT_STEP %g ns is not above 0", OUTPUT_STEP);
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file given (+params=PATH)");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    read_parameters(path);
    check_parameters;
    prepare_response;
    xp = vcm;
    xn = vcm;
    inp_level = vinp;
    inn_level = vinn;
    target = 0.0;
    hold_start = $realtime;
    last_update = $realtime;
    drive_output;
    ready = 1;
  end

  // Input levels

  // Advance the track with the old levels before taking the new ones, so that a
  // piecewise-constant input is followed exactly whatever its step
  always @(vinp or vinn) begin
    if (tracking)
      advance;
    inp_level = vinp;
    inn_level = vinn;
  end

  // Clock edges

  // Start a track phase and short the outputs, unless the controller holds
  always @(posedge phi1) begin
    if (ready && track_en === 1'b1) begin
      advance;
      tracking = 1;
      zero_phase = zero_en === 1'b1;
      sampled = 0;
      shorted = 1;
      moving = 0;
      drive_output;
    end
  end

  // Sample with the kT/C noise draw
  always @(negedge phi1e) begin
    if (ready && tracking) begin
      advance;
      sample = xp - xn + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
      sampled = 1;
    end
  end

  always @(negedge phi1) begin
    if (ready) begin
      advance;
      tracking = 0;
    end
  end

  // Release the short and settle toward the new sample
  always @(posedge phi2) begin
    if (ready && (sampled || shorted)) begin
      target = sampled ? closed_gain * sample : 0.0;
      start_response;
      hold_start = $realtime;
      sampled = 0;
      shorted = 0;
      moving = 1;
      drive_output;
    end
  end

  // Leave the bottom plates at the held output when the flip switches open
  always @(negedge phi2) begin
    if (ready) begin
      drive_output;
      xp = voutp;
      xn = voutn;
    end
  end

  // Settle the output on a grid that starts at phi2 rising
  always begin
    wait (moving);
    #(OUTPUT_STEP);
    if (moving)
      drive_output;
  end

endmodule
