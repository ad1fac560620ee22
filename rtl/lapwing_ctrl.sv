// Test-mode controller

module lapwing_ctrl (
  input  logic       phi2,
  input  logic       rst_n,
  input  logic [1:0] test,
  output logic       track_en,
  output logic       zero_en
);

  localparam logic [1:0] MODE_NORMAL    = 2'b00;
  localparam logic [1:0] MODE_ZERO      = 2'b01;
  localparam logic [1:0] MODE_LONG_HOLD = 2'b10;

  logic       reset_meta_n;
  logic       reset_sync_n;
  logic [1:0] test_meta;
  logic [1:0] test_sync;
  logic [5:0] hold_count;

  // Synchronise the reset release
  always_ff @(posedge phi2 or negedge rst_n)
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end

  // Synchronise the test pins
  // A pin change reaches the levels at the third phi2 rising edge after it.
  always_ff @(posedge phi2 or negedge reset_sync_n)
    if (!reset_sync_n) begin
      test_meta <= MODE_NORMAL;
      test_sync <= MODE_NORMAL;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end

  // Count the long-hold periods
  // A long-hold starts with its track period, because the count is 0 at its first edge.
  always_ff @(posedge phi2 or negedge reset_sync_n)
    if (!reset_sync_n)
      hold_count <= '0;
    else if (test_sync == MODE_LONG_HOLD)
      hold_count <= hold_count + 6'd1;
    else
      hold_count <= '0;

  // Register the levels
  // These registers have no asynchronous reset. They take the reset levels at phi2 rising only, so a
  // reset inside phi1 cannot change track_en and cut the sampling phase short.
  always_ff @(posedge phi2)
    if (!reset_sync_n) begin
      track_en <= 1'b1;
      zero_en  <= 1'b0;
    end else begin
      case (test_sync)
        MODE_ZERO: begin
          track_en <= 1'b1;
          zero_en  <= 1'b1;
        end
        MODE_LONG_HOLD: begin
          track_en <= (hold_count == 6'd0);
          zero_en  <= 1'b0;
        end
        default: begin
          track_en <= 1'b1;
          zero_en  <= 1'b0;
        end
      endcase
    end

endmodule
