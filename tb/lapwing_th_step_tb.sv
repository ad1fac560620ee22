// lapwing-hold model step bench

module lapwing_th_step_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD = 100.0;
  localparam integer LEAD_PERIODS = 4;
  localparam real STEP_DELAY = 25.0;
  localparam real STRETCHED_HOLD = 1000.0;
  localparam integer WRITE_STEPS = 100000;
  localparam real WRITE_STEP = STRETCHED_HOLD / WRITE_STEPS;
  localparam real HALF_SCALE = 0.25;

  logic phi1 = 0, phi1e = 0, phi2 = 0;
  logic track_en = 1, zero_en = 0;
  real vinp, vinn;
  real voutp, voutn;
  wire real difference = voutp - voutn;
  real elapsed;
  integer fd, period, index;
  string path;

  lapwing_th_model #(.OUTPUT_STEP(WRITE_STEP)) dut (.*);

  // Run a track phase, from the start of a period to phi2 rising
  task automatic track_phase;
    #2 phi1 = 1;
    phi1e = 1;
    #45 phi1e = 0;
    #1 phi1 = 0;
    #2 phi2 = 1;
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "no output file given (+out=PATH)");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", path);

    // Sample -0.5 V for a few periods
    wait (dut.ready);
    vinp = dut.vcm - HALF_SCALE;
    vinn = dut.vcm + HALF_SCALE;
    for (period = 0; period < LEAD_PERIODS; period++) begin
      track_phase;

      // Step the input to +0.5 V in the last hold before the stretched one
      if (period == LEAD_PERIODS - 1) begin
        #STEP_DELAY;
        vinp = dut.vcm + HALF_SCALE;
        vinn = dut.vcm - HALF_SCALE;
        #(48.0 - STEP_DELAY) phi2 = 0;
      end else begin
        #48 phi2 = 0;
      end
      #2;
    end

    // Write the stretched hold from phi2 rising, after the model's update at each instant
    track_phase;
    for (index = 0; index <= WRITE_STEPS; index++) begin
      elapsed = index * WRITE_STEP * 1.0e-9;
      $fstrobe(fd, "%.6e %.12e", elapsed, difference);
      if (index < WRITE_STEPS)
        #(WRITE_STEP);
    end
    phi2 = 0;
    #1 $fclose(fd);
    $display("step bench: wrote %0d points to %s", WRITE_STEPS + 1, path);
    $finish;
  end

endmodule
