// lapwing-hold model sine bench

module lapwing_th_sine_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD = 100.0;
  localparam integer SAMPLES = 4096;
  localparam integer LEAD_PERIODS = 4;
  localparam real HALF_SCALE = 0.25;

  // The model follows a piecewise-constant input exactly, so the only track error comes from
  // this staircase, which holds the sine's value at the middle of each step. The bench steps
  // the input only during track, by 1 ns up to 8 ns before the sampling edge and by 20 ps from
  // there, which keeps a run near 15 s. At the sampling edge the staircase moves the held value
  // by at most 1.2 uV for a track time constant from 0.1 to 1 ns and 2.7 uV at 2 ns, far below
  // the 100 uV of sampled noise. The error follows the sine's slope, a fixed delay that costs
  // no SNDR.
  localparam real COARSE_STEP = 1.0;
  localparam integer COARSE_STEPS = 37;
  localparam real FINE_STEP = 0.02;
  localparam integer FINE_STEPS = 400;

  // Update the output once a nanosecond, which puts an update on the reading instant
  localparam real OUTPUT_STEP = 1.0;

  logic phi1 = 0, phi1e = 0, phi2 = 0;
  logic track_en = 1, zero_en = 0;
  real vinp, vinn;
  real voutp, voutn;
  wire real difference = voutp - voutn;
  real frequency, level;
  integer fd, period, cycles;
  string path;

  lapwing_th_model #(.OUTPUT_STEP(OUTPUT_STEP)) dut (.*);

  // Hold the sine's value at the middle of the next input step
  task automatic drive_input(input real step);
    level = HALF_SCALE * $sin(2.0 * PI * frequency * ($realtime + step / 2.0));
    vinp = dut.vcm + level;
    vinn = dut.vcm - level;
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "no output file given (+out=PATH)");
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 449;
    if (cycles < 1 || cycles >= SAMPLES / 2 || cycles % 2 == 0)
      $fatal(1, "%0d cycles in %0d samples is not a coherent record (odd, below %0d)",
             cycles, SAMPLES, SAMPLES / 2);
    frequency = 1.0 * cycles / (SAMPLES * PERIOD);
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", path);
    wait (dut.ready);

    // Clock the lead-in and the record, reading each held sample 1 ns before phi2 falls
    for (period = 0; period < LEAD_PERIODS + SAMPLES; period++) begin
      #2 phi1 = 1;
      phi1e = 1;

      // Step the input through the track phase
      repeat (COARSE_STEPS) begin
        drive_input(COARSE_STEP);
        #(COARSE_STEP);
      end
      repeat (FINE_STEPS) begin
        drive_input(FINE_STEP);
        #(FINE_STEP);
      end
      phi1e = 0;
      #1 phi1 = 0;
      #2 phi2 = 1;
      #47;
      if (period >= LEAD_PERIODS)
        $fstrobe(fd, "%.12e", difference);
      #1 phi2 = 0;
      #2;
      if ((period + 1) % 1024 == 0)
        $display("sine bench: period %0d of %0d", period + 1, LEAD_PERIODS + SAMPLES);
    end
    $fclose(fd);
    $display("sine bench: wrote %0d samples of %0d cycles to %s", SAMPLES, cycles, path);
    $finish;
  end

endmodule
