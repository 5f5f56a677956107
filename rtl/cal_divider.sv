// Restoring divider

module cal_divider #(
  parameter int DIVIDEND_BITS = 33,
  parameter int DIVISOR_BITS = 19,
  parameter int QUOTIENT_BITS = 15
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [DIVIDEND_BITS-1:0] dividend,
  input  logic [DIVISOR_BITS-1:0]  divisor,
  output logic                     busy,
  output logic                     done,
  output logic [QUOTIENT_BITS-1:0] quotient
);

  localparam int STEP_BITS = $clog2(QUOTIENT_BITS + 1);

  logic [DIVISOR_BITS-1:0] remainder;
  logic [DIVISOR_BITS-1:0] held_divisor;
  logic [STEP_BITS-1:0]    steps_left;
  logic [DIVISOR_BITS:0]   trial;
  logic                    take;

  // bring down the next dividend bit
  assign trial = {remainder, quotient[QUOTIENT_BITS-1]};
  assign take = trial >= {1'b0, held_divisor};

  // The working registers are clocked only from start to the last step.
  logic work_clk;

  cal_clock_gate work_gate (.clk(clk), .enable(start || busy), .gated_clk(work_clk));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        busy <= 1'b1;
      end else if (busy && steps_left == 1) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

  // quotient holds the dividend bits still to bring down, and fills with result bits from the right
  always_ff @(posedge work_clk) begin
    // The dividend's upper bits must be less than the divisor, or the quotient overflows.
    if (start && !busy) begin
      remainder <= DIVISOR_BITS'(dividend[DIVIDEND_BITS-1:QUOTIENT_BITS]);
      quotient <= dividend[QUOTIENT_BITS-1:0];
      held_divisor <= divisor;
      steps_left <= STEP_BITS'(QUOTIENT_BITS);
    end else if (busy) begin
      remainder <= take ? DIVISOR_BITS'(trial - {1'b0, held_divisor}) : trial[DIVISOR_BITS-1:0];
      quotient <= {quotient[QUOTIENT_BITS-2:0], take};
      steps_left <= steps_left - 1'b1;
    end
  end

endmodule
