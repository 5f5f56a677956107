// ADC channel model
`timescale 1ns/1ps

// 12 bits over 0.6 V of out_ref - out, converted on the rising edge of convert
module adc_model #(
  parameter real SPAN = 0.6,
  parameter int  BITS = 12
) (
  input  real                  v_in,
  input  logic                 convert,
  output logic [BITS-1:0]      code
);

  localparam int TOP = (1 << BITS) - 1;

  real level;

  initial code = '0;

  always @(posedge convert) begin
    level = $floor(v_in * (1 << BITS) / SPAN);
    if (level < 0.0)
      code <= '0;
    else if (level > TOP)
      code <= TOP[BITS-1:0];
    else
      code <= BITS'(int'(level));
  end

endmodule
