// Model gain-8 transfer testbench
`timescale 1ns/1ps
`include "column_parameters.svh"

module model_transfer_tb;

  real v_reset;
  real v_signal;
  real v_out;
  logic phi_sh;
  logic gain8;
  logic [3:0] held_config;
  integer rows;
  integer status;
  integer row;

  column_model #(`COLUMN_PARAMETERS) column (
    .v_reset(v_reset), .v_signal(v_signal), .phi_sh(phi_sh),
    .force_g1(1'b0), .force_g8(1'b0), .row_config(4'b0000),
    .v_out(v_out), .gain8(gain8), .held_config(held_config)
  );

  // one row a line: column at phi_r opening, column at the S/H sample
  initial begin
    phi_sh = 1'b1;
    rows = $fopen("model_rows.txt", "r");
    if (rows == 0) begin
      $display("error: no model_rows.txt");
      $fatal(1);
    end
    row = 0;
    while (!$feof(rows)) begin
      status = $fscanf(rows, "%f %f\n", v_reset, v_signal);
      if (status != 2) begin
        $display("error: row %0d of model_rows.txt is not two numbers", row + 1);
        $fatal(1);
      end
      row = row + 1;
      #1000 phi_sh = 1'b0;
      #1000 $display("model_row = %0d %.9f %0d", row, v_out, gain8);
      phi_sh = 1'b1;
    end
    $display("model_rows_done = %0d", row);
    $finish;
  end

endmodule
