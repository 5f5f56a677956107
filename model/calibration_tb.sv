// Calibration of one transistor column, then its reads and the model across the gain switch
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
  logic [11:0] black_level = '0;
  integer black_words;

  cal_engine #(.COLUMNS(COLUMNS)) engine (
    .clk(clk), .rst_n(rst_n), .start(start), .row_start(row_start),
    .cal_mode(cal_mode), .cal_step(cal_step), .force_g1(force_g1), .force_g8(force_g8),
    .busy(busy), .adc_valid(adc_valid), .adc_code(adc_code), .adc_gain8(adc_gain8),
    .adc_config(adc_config), .adc_column(adc_column), .out_valid(out_valid),
    .out_word(out_word), .out_gain8(out_gain8), .out_column(out_column),
    .read_column(read_column), .read_offset8(read_offset8), .read_offset1(read_offset1),
    .read_k8(read_k8), .read_k1(read_k1), .read_flag8(read_flag8), .read_flag1(read_flag1),
    .black_level(black_level)
  );

  always #10 clk = ~clk;

  // transistor codes of the four calibration passes, eight rows each
  localparam int PASS_ROWS = 8;
  integer cal_code [4][PASS_ROWS];
  integer pass_row [4];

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

  // pass of a calibration configuration, or -1
  function automatic int pass_of(input logic [3:0] config_bits);
    case (config_bits)
      4'b1001: return 0;
      4'b1101: return 1;
      4'b1010: return 2;
      4'b1110: return 3;
      4'b0000: return -1;
      default: begin
        $display("error: unexpected configuration %b", config_bits);
        $fatal(1);
      end
    endcase
  endfunction

  // code of one column as the ADC channel returns it
  function automatic logic [11:0] returned_code(input int column);
    int pass;
    pass = pass_of(held_config[column]);
    if (pass < 0)
      return code[column];
    return 12'(cal_code[pass][pass_row[pass] % PASS_ROWS]);
  endfunction

  // transistor reads, sixteen a line as code and gain bit
  integer direct;
  integer direct_count;
  logic direct_open = 1'b0;
  logic [11:0] direct_code [COLUMNS];
  logic [COLUMNS-1:0] direct_gain8;

  task automatic next_direct();
    integer read_code, read_gain8;
    for (int column = 0; column < COLUMNS; column++) begin
      if ($fscanf(direct, "%d %d", read_code, read_gain8) != 2) begin
        $display("error: direct_rows.txt is short at column %0d", column);
        $fatal(1);
      end
      direct_code[column] = 12'(read_code);
      direct_gain8[column] = read_gain8 != 0;
    end
  endtask

  // steps of the normal rows, sixteen a line
  integer sweep;
  integer status;
  integer rows_done = 0;
  integer normal_rows = 0;
  integer sweep_count;
  integer codes;
  integer read_value;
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
  integer sampled_direct;
  integer issued_direct [COLUMNS];
  integer direct_row = -1;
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
      issued_direct[column] = sampled_direct;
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
      if (direct_open) begin
        sampled_code[column] = direct_code[column];
        sampled_gain8[column] = direct_gain8[column];
        sampled_config[column] = 4'b0000;
      end else begin
        sampled_code[column] = returned_code(column);
        sampled_gain8[column] = gain8[column];
        sampled_config[column] = held_config[column];
      end
      sampled_step[column] = steps[column];
    end
    sampled_direct = direct_open ? direct_row : -1;
    if (!direct_open && pass_of(held_config[0]) >= 0)
      pass_row[pass_of(held_config[0])]++;
    convert = 1'b0;
    phi_sh = 1'b1;
    -> sampled;
    repeat (ROW_CLOCKS - SAMPLE_CLOCK) @(posedge clk);
    rows_done = rows_done + 1;
  endtask

  // corrected words, tagged with the step of their column's model row or the transistor read
  always @(posedge clk)
    if (out_valid && sweep_started) begin
      if (issued_direct[out_column] >= 0)
        $display("direct = %0d %0d %0d %0d", issued_direct[out_column], out_column, out_word,
                 out_gain8);
      else
        $display("corrected = %0d %.9f %0d %0d", out_column, issued_step[out_column], out_word,
                 out_gain8);
    end

  initial begin
    if (!$value$plusargs("sweep_rows=%d", sweep_count) ||
        !$value$plusargs("direct_rows=%d", direct_count)) begin
      $display("error: the sweep or direct row counts are not given");
      $fatal(1);
    end
    if (!$value$plusargs("black_level=%d", black_words)) begin
      $display("error: the black level is not given");
      $fatal(1);
    end
    black_level = 12'(black_words);
    $display("black_level = %0d", black_words);
    codes = $fopen("cal_codes.txt", "r");
    if (codes == 0) begin
      $display("error: no cal_codes.txt");
      $fatal(1);
    end
    for (int pass = 0; pass < 4; pass++) begin
      pass_row[pass] = 0;
      for (int row = 0; row < PASS_ROWS; row++) begin
        if ($fscanf(codes, "%d", read_value) != 1) begin
          $display("error: cal_codes.txt is short in pass %0d", pass);
          $fatal(1);
        end
        cal_code[pass][row] = read_value;
      end
    end
    $fclose(codes);
    for (int column = 0; column < COLUMNS; column++)
      issued_direct[column] = -1;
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

    // normal rows of the model over the sweep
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

    // transistor reads, then two dark rows that flush the last codes out
    direct = $fopen("direct_rows.txt", "r");
    if (direct == 0) begin
      $display("error: no direct_rows.txt");
      $fatal(1);
    end
    for (int row = 0; row < direct_count; row++) begin
      next_direct();
      direct_row = row;
      direct_open = 1'b1;
      run_row();
      normal_rows = normal_rows + 1;
    end
    direct_open = 1'b0;
    repeat (2) begin
      next_steps();
      run_row();
      normal_rows = normal_rows + 1;
    end
    $display("normal_rows = %0d", normal_rows);
    $finish;
  end

endmodule
