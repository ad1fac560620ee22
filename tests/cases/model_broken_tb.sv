// Deliberately broken bench for the tests
//
// The instance below names a port that the model does not have, so iverilog must fail on it.

module lapwing_th_broken_tb;
  real vinp, vinn, voutp, voutn;
  logic phi1, phi1e, phi2, track_en, zero_en;

  lapwing_th_model dut (.*, .reset(1'b0));
endmodule
