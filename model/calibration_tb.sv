// Calibration of one transistor column, then the model swept across the gain switch
`timescale 1ns/1ps
`include "column_parameters.svh"

module calibration_tb;

  localparam int COLUMNS = 16;
  localparam int ROW_CLOCKS = 400;
  localparam int SAMPLE_CLOCK = 280;
  localparam int FIRST_CONVERSION = 290;
  localparam int CONVERSION_CLOCKS = 13;
  localparam real V_RESET = 1.7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic row_start = 1'b0;
  logic cal_mode, cal_step, force_g1, force_g8, busy;
  logic adc_valid = 1'b0;
  logic [11:0] adc_code = '0;
  logic adc_gain8 = 1'b0;
  logic [3:0] adc_config = '0;
  logic [3:0] adc_column = '0;
  logic out_valid, out_gain8;
  logic [14:0] out_word;
  logic [3:0] out_column;
  logic [3:0] read_column = '0;
  logic [14:0] read_offset8, read_offset1;
  logic [15:0] read_k8, read_k1;
  logic read_flag8, read_flag1;

  cal_engine #(.COLUMNS(COLUMNS)) engine (
    .clk(clk), .rst_n(rst_n), .start(start), .row_start(row_start),
    .cal_mode(cal_mode), .cal_step(cal_step), .force_g1(force_g1), .force_g8(force_g8),
    .busy(busy), .adc_valid(adc_valid), .adc_code(adc_code), .adc_gain8(adc_gain8),
    .adc_config(adc_config), .adc_column(adc_column), .out_valid(out_valid),
    .out_word(out_word), .out_gain8(out_gain8), .out_column(out_column),
    .read_column(read_column), .read_offset8(read_offset8), .read_offset1(read_offset1),
    .read_k8(read_k8), .read_k1(read_k1), .read_flag8(read_flag8), .read_flag1(read_flag1)
  );

  always #10 clk = ~clk;

  // transistor codes of the four calibration rows, by configuration
  integer code_zero8, code_step8, code_zero1, code_step1;

  // sixteen model columns with the parameters of the transistor column
  real v_signal [COLUMNS];
  real v_out [COLUMNS];
  logic [COLUMNS-1:0] gain8;
  logic [3:0] held_config [COLUMNS];
  logic [11:0] code [COLUMNS];
  logic phi_sh = 1'b1;
  logic convert = 1'b0;
  logic [3:0] row_config;

  assign row_config = {cal_mode, cal_step, force_g1, force_g8};

  genvar index;
  generate
    for (index = 0; index < COLUMNS; index++) begin : model_column
      column_model #(`COLUMN_PARAMETERS) column (
        .v_reset(V_RESET), .v_signal(v_signal[index]), .phi_sh(phi_sh),
        .force_g1(force_g1), .force_g8(force_g8), .row_config(row_config),
        .v_out(v_out[index]), .gain8(gain8[index]), .held_config(held_config[index])
      );
      adc_model adc (.v_in(v_out[index]), .convert(convert), .code(code[index]));
    end
  endgenerate

  // code of one column as the ADC channel returns it
  function automatic logic [11:0] returned_code(input int column);
    case (held_config[column])
      4'b1001: return 12'(code_zero8);
      4'b1101: return 12'(code_step8);
      4'b1010: return 12'(code_zero1);
      4'b1110: return 12'(code_step1);
      4'b0000: return code[column];
      default: begin
        $display("error: unexpected configuration %b", held_config[column]);
        $fatal(1);
      end
    endcase
  endfunction

  // steps of the normal rows, sixteen a line
  integer sweep;
  integer status;
  integer rows_done = 0;
  integer normal_rows = 0;
  integer sweep_count;
  real steps [COLUMNS];
  logic sweep_open = 1'b0;
  logic sweep_started = 1'b0;

  task automatic next_steps();
    for (int column = 0; column < COLUMNS; column++) begin
      if (sweep_open) begin
        status = $fscanf(sweep, "%f", steps[column]);
        if (status != 1) begin
          $display("error: sweep_rows.txt line %0d is short", normal_rows + 1);
          $fatal(1);
        end
      end else
        steps[column] = 0.0;
      v_signal[column] = V_RESET - steps[column];
    end
  endtask

  // sampled codes, converted one column after another from 5.8 us
  logic [11:0] sampled_code [COLUMNS];
  logic [COLUMNS-1:0] sampled_gain8;
  logic [3:0] sampled_config [COLUMNS];
  real sampled_step [COLUMNS];
  real issued_step [COLUMNS];
  event sampled;

  always @(sampled) begin
    repeat (FIRST_CONVERSION - SAMPLE_CLOCK) @(posedge clk);
    for (int column = 0; column < COLUMNS; column++) begin
      adc_valid <= 1'b1;
      adc_code <= sampled_code[column];
      adc_gain8 <= sampled_gain8[column];
      adc_config <= sampled_config[column];
      adc_column <= 4'(column);
      issued_step[column] = sampled_step[column];
      @(posedge clk) adc_valid <= 1'b0;
      repeat (CONVERSION_CLOCKS - 1) @(posedge clk);
    end
  end

  // one row: start pulse, then the sample when phi_sh falls at 5.6 us
  task automatic run_row();
    @(posedge clk) row_start <= 1'b1;
    @(posedge clk) row_start <= 1'b0;
    repeat (SAMPLE_CLOCK - 2) @(posedge clk);
    phi_sh = 1'b0;
    #1 convert = 1'b1;
    #1;
    for (int column = 0; column < COLUMNS; column++) begin
      sampled_code[column] = returned_code(column);
      sampled_gain8[column] = gain8[column];
      sampled_config[column] = held_config[column];
      sampled_step[column] = steps[column];
    end
    convert = 1'b0;
    phi_sh = 1'b1;
    -> sampled;
    repeat (ROW_CLOCKS - SAMPLE_CLOCK) @(posedge clk);
    rows_done = rows_done + 1;
  endtask

  // corrected words, tagged with the step of their column's row
  always @(posedge clk)
    if (out_valid && sweep_started)
      $display("corrected = %0d %.9f %0d %0d", out_column, issued_step[out_column], out_word,
               out_gain8);

  initial begin
    if (!$value$plusargs("zero8=%d", code_zero8) || !$value$plusargs("step8=%d", code_step8) ||
        !$value$plusargs("zero1=%d", code_zero1) || !$value$plusargs("step1=%d", code_step1) ||
        !$value$plusargs("sweep_rows=%d", sweep_count)) begin
      $display("error: the four calibration codes or the sweep length are not given");
      $fatal(1);
    end
    for (int column = 0; column < COLUMNS; column++) begin
      v_signal[column] = V_RESET;
      steps[column] = 0.0;
    end

    // reset, then calibrate
    repeat (5) @(posedge clk);
    rst_n <= 1'b1;
    repeat (5) @(posedge clk);
    start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (2) @(posedge clk);
    if (!busy) begin
      $display("error: the engine did not start");
      $fatal(1);
    end
    while (busy || cal_mode) begin
      run_row();
      if (rows_done > 64) begin
        $display("error: the calibration did not end within 64 rows");
        $fatal(1);
      end
    end
    $display("calibration_rows = %0d", rows_done);

    // coefficients of every column
    for (int column = 0; column < COLUMNS; column++) begin
      read_column <= 4'(column);
      @(posedge clk);
      @(posedge clk);
      $display("coefficients = %0d %0d %0d %0d %0d %0d %0d", column, read_offset8, read_offset1,
               read_k8, read_k1, read_flag8, read_flag1);
    end

    // normal rows over the sweep, then two dark rows that flush the last codes out
    sweep = $fopen("sweep_rows.txt", "r");
    if (sweep == 0) begin
      $display("error: no sweep_rows.txt");
      $fatal(1);
    end
    sweep_open = 1'b1;
    sweep_started = 1'b1;
    for (int row = 0; row < sweep_count; row++) begin
      next_steps();
      run_row();
      normal_rows = normal_rows + 1;
    end
    sweep_open = 1'b0;
    repeat (2) begin
      next_steps();
      run_row();
      normal_rows = normal_rows + 1;
    end
    $display("normal_rows = %0d", normal_rows);
    $finish;
  end

endmodule
