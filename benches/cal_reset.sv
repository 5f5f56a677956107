// Calibration engine reset test
`timescale 1ns/1ps

module cal_reset;

  localparam int COLUMNS = 16;
  localparam int ROW_CLOCKS = 40;   // short rows, since nothing here depends on their length
  localparam int SAMPLE_TICK = 28;
  localparam int OUTPUT_BITS = 90;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        row_start = 1'b0;
  logic        adc_valid = 1'b0;
  logic [11:0] adc_code = '0;
  logic        adc_gain8 = 1'b0;
  logic [3:0]  adc_config = '0;
  logic [3:0]  adc_column = '0;
  logic [3:0]  read_column = '0;
  logic [11:0] black_level = 12'd1701;

  logic        cal_mode, cal_step, force_g1, force_g8, busy;
  logic        out_valid, out_gain8;
  logic [14:0] out_word;
  logic [3:0]  out_column;
  logic [14:0] read_offset8, read_offset1;
  logic [15:0] read_k8, read_k1;
  logic        read_flag8, read_flag1;

  cal_engine #(.COLUMNS(COLUMNS)) engine (
    .clk(clk), .rst_n(rst_n), .start(start), .row_start(row_start),
    .cal_mode(cal_mode), .cal_step(cal_step), .force_g1(force_g1), .force_g8(force_g8), .busy(busy),
    .adc_valid(adc_valid), .adc_code(adc_code), .adc_gain8(adc_gain8), .adc_config(adc_config),
    .adc_column(adc_column),
    .out_valid(out_valid), .out_word(out_word), .out_gain8(out_gain8), .out_column(out_column),
    .read_column(read_column), .read_offset8(read_offset8), .read_offset1(read_offset1),
    .read_k8(read_k8), .read_k1(read_k1), .read_flag8(read_flag8), .read_flag1(read_flag1),
    .black_level(black_level)
  );

  wire [OUTPUT_BITS-1:0] outputs = {
    cal_mode, cal_step, force_g1, force_g8, busy,
    out_valid, out_word, out_gain8, out_column,
    read_offset8, read_offset1, read_k8, read_k1, read_flag8, read_flag1
  };

  // Unknown output bits, each counted once

  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;

  task automatic sample_outputs();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown[index] = 1'b1;
    samples++;
  endtask

  always #10 if (clock_on) clk = ~clk;

  // sample in the middle of every low phase, under reset as well
  always @(negedge clk)
    #5 sample_outputs();

  // Rows, with the configuration returned beside each code as the column would

  int       tick = 0;
  int       row = 0;
  bit [3:0] held_config = '0;
  bit       traffic = 1'b0;
  int       scan_column = COLUMNS;
  int       normal_codes = 0;
  int       cal_codes = 0;
  int       words_out = 0;

  always @(posedge clk) begin
    #2;
    row_start = tick == 0;
    read_column = tick[3:0];
    adc_valid = 1'b0;
    if (traffic && scan_column < COLUMNS) begin
      present_code(scan_column);
      scan_column++;
    end

    // the scan runs on into the next row
    if (tick == SAMPLE_TICK) begin
      held_config = {cal_mode, cal_step, force_g1, force_g8};
      scan_column = 0;
    end
    tick = tick == ROW_CLOCKS - 1 ? 0 : tick + 1;
    if (tick == 0)
      row++;
  end

  always @(posedge clk)
    if (out_valid === 1'b1)
      words_out++;

  // zero and 60 mV codes of a plausible column, and a ramp in normal rows
  task automatic present_code(input int c);
    int code;
    if (held_config[3])
      code = 180 + 3 * c + (held_config[2] ? (held_config[1] ? 330 : 2620) : 0);
    else
      code = (97 * row + 31 * c) % 4096;
    adc_code = code[11:0];
    adc_config = held_config;
    adc_gain8 = held_config[3] ? held_config[0] : code < 2000;
    adc_column = c[3:0];
    adc_valid = 1'b1;
    if (held_config[3])
      cal_codes++;
    else
      normal_codes++;
  endtask

  task automatic pulse_start();
    @(posedge clk);
    #3 start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
  endtask

  task automatic wait_idle(input string label);
    int clocks;
    clocks = 0;
    while (busy !== 1'b0 && clocks < 60 * ROW_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (busy !== 1'b0) begin
      $display("cal_reset: %s did not finish, so the traffic is incomplete", label);
      $finish;
    end
    $display("cal_reset: %s finished at row %0d", label, row);
  endtask

  initial begin
    $display("cal_reset: reset with the clock stopped and the inputs low");
    #5 rst_n = 1'b0;
    #3 sample_outputs();
    $display("cal_reset: %0d output bits unknown under reset before any clock edge", $countones(unknown));
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;

    $display("cal_reset: normal traffic after reset");
    traffic = 1'b1;
    repeat (3 * ROW_CLOCKS) @(posedge clk);

    $display("cal_reset: calibration");
    pulse_start();
    wait_idle("first calibration");
    repeat (3 * ROW_CLOCKS) @(posedge clk);

    // reset again in the middle of a pass, away from any clock edge
    $display("cal_reset: reset during a second calibration");
    pulse_start();
    repeat (12 * ROW_CLOCKS + 7) @(posedge clk);
    #4 rst_n = 1'b0;
    #2 sample_outputs();
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    pulse_start();
    wait_idle("calibration after the second reset");
    repeat (3 * ROW_CLOCKS) @(posedge clk);

    if (words_out == 0 || cal_codes < 2 * 32 * COLUMNS) begin
      $display("cal_reset: traffic too thin, %0d words and %0d calibration codes", words_out, cal_codes);
      $finish;
    end
    $display("cal_reset: %0d samples of %0d output bits, %0d normal and %0d calibration codes, %0d words out",
             samples, OUTPUT_BITS, normal_codes, cal_codes, words_out);
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (unknown[index])
        $display("cal_reset: output bit %0d was unknown", index);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
