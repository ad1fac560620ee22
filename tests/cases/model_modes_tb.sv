// lapwing-hold model mode bench for the tests
//
// +mode=zero runs zero-input mode with +0.4 V differential on the inputs and writes +count=N
// held samples, one a line. +mode=hold runs three normal periods at +0.3 V, three periods
// of hold without track while the input moves to -0.2 V, and two normal periods, and writes
// the differential output every nanosecond (time in ns, then volts).

module lapwing_th_modes_tb;
  timeunit 1ns;
  timeprecision 1ps;

  logic phi1 = 0, phi1e = 0, phi2 = 0;
  logic track_en = 1, zero_en = 0;
  real vinp, vinn;
  real voutp, voutn;
  wire real difference = voutp - voutn;
  real now;
  integer fd, period, count, tick;
  string path, mode;

  lapwing_th_model #(.OUTPUT_STEP(1.0)) dut (.*);

  task automatic drive_input(input real differential);
    vinp = dut.vcm + differential / 2.0;
    vinn = dut.vcm - differential / 2.0;
  endtask

  // Clock one period and set the next levels at phi2 rising, as the controller does
  task automatic clock_period(input logic next_track, input logic next_zero, input bit trace,
                              input bit read_held);
    for (tick = 0; tick < 100; tick++) begin
      case (tick)
        2:  begin phi1 = 1; phi1e = 1; end
        47: phi1e = 0;
        48: phi1 = 0;
        50: begin phi2 = 1; track_en = next_track; zero_en = next_zero; end
        98: phi2 = 0;
        default: ;
      endcase
      now = $realtime;
      if (trace)
        $fstrobe(fd, "%.3f %.12e", now, difference);
      if (read_held && tick == 97)
        $fstrobe(fd, "%.12e", difference);
      #1;
    end
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "no output file given (+out=PATH)");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "no mode given (+mode=zero or +mode=hold)");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", path);
    wait (dut.ready);

    if (mode == "zero") begin
      if (!$value$plusargs("count=%d", count))
        $fatal(1, "no sample count given (+count=N)");
      zero_en = 1;
      drive_input(0.4);
      clock_period(1, 1, 0, 0);
      for (period = 0; period < count; period++)
        clock_period(1, 1, 0, 1);
    end else if (mode == "hold") begin
      drive_input(0.3);
      clock_period(1, 0, 1, 0);
      clock_period(1, 0, 1, 0);
      clock_period(0, 0, 1, 0);
      drive_input(-0.2);
      clock_period(0, 0, 1, 0);
      clock_period(0, 0, 1, 0);
      clock_period(1, 0, 1, 0);
      clock_period(1, 0, 1, 0);
      clock_period(1, 0, 1, 0);
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end

    #1 $fclose(fd);
    $display("mode bench: %s done", mode);
    $finish;
  end

endmodule
