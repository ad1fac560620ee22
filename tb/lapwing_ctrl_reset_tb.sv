// Controller reset test

module lapwing_ctrl_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD = 100.0;

  logic       phi2;
  logic       rst_n;
  logic [1:0] test;
  logic       track_en, zero_en;
  int         edges;
  int         unknowns;
  bit         checking;

  lapwing_ctrl ctrl (
    .phi2(phi2), .rst_n(rst_n), .test(test), .track_en(track_en), .zero_en(zero_en)
  );

  // Start in reset
  // An initial assignment, not a declaration with a value, so that rst_n falls from x at time 0.
  initial rst_n = 1'b0;

  // Drive phi2, rising at 50 ns and falling at 98 ns
  initial begin
    phi2 = 1'b0;
    forever begin
      #50 phi2 = 1'b1;
      #48 phi2 = 1'b0;
      #2;
    end
  end

  // Read the levels after every phi2 edge from the first rising edge in reset on
  // Check one signal at a time: $isunknown of a concatenation reads 1 for known bits.
  always @(phi2) begin
    if (phi2 === 1'b1 && rst_n === 1'b0)
      checking = 1'b1;
    if (checking) begin
      #1;
      edges++;
      if ($isunknown(track_en) || $isunknown(zero_en)) begin
        unknowns++;
        if (unknowns <= 10)
          $display("UNKNOWN %.1f ns: track_en %b, zero_en %b", $realtime, track_en, zero_en);
      end
    end
  end

  // Hold each code after a release with unknown pins in reset
  task automatic release_with(input logic [1:0] code, input int periods);
    #(PERIOD * 3 + 23.3);
    rst_n = 1'b1;
    test = code;
    $display("%.1f ns: rst_n rises, test %b", $realtime, code);
    #(PERIOD * periods);
    $display("%.1f ns: levels (%b, %b)", $realtime, track_en, zero_en);
    rst_n = 1'b0;
    test = 2'bxx;
    $display("%.1f ns: rst_n falls, test xx", $realtime);
  endtask

  initial begin
    edges = 0;
    unknowns = 0;
    checking = 1'b0;
    test = 2'bxx;
    $display("0.0 ns: rst_n low, test xx");

    // Release into each code, then run through the codes without reset
    release_with(2'b00, 10);
    release_with(2'b01, 10);
    release_with(2'b10, 70);
    release_with(2'b11, 10);
    #(PERIOD * 3 + 46.9);
    rst_n = 1'b1;
    for (int code = 0; code < 4; code++) begin
      test = code[1:0];
      $display("%.1f ns: test %b", $realtime, test);
      #(PERIOD * 70);
    end

    $display("result: edges %0d unknowns %0d", edges, unknowns);
    $finish;
  end

endmodule
