// Calibration engine testbench on the column model
`timescale 1ns/1ps

module cal_bench;

  // Row timing in 20 ns clocks

  localparam int COLUMNS = 16;
  localparam int ROW_CLOCKS = 400;
  localparam int PHI_SH_RISE = 210;
  localparam int PHI_SH_FALL = 280;
  localparam int SCAN_DELAY = 15;
  localparam int SCAN_SPLIT = 20;  // 400 ns a column: six in their own row, ten in the next
  localparam int SCAN_OWN = 6;     // 120 ns a column: all sixteen in their own row
  localparam int START_TICK = 100;

  // Levels

  localparam real V_RESET = 1.5;
  localparam real CAL_STEP = 0.060;
  localparam real LSB = 0.6 / 4096.0;
  localparam real WORD_PER_VOLT = 32768.0 / 0.6;
  localparam real DITHER = 5.0e-6;
  localparam int UNITY = 16384;
  localparam int TOP_WORD = 32767;

  // Columns built to fail or to reach the ADC's top code, and those of the missing-code case

  localparam int STUCK = 12;      // S/H gain zero, so the code never moves
  localparam int NO_STEP = 13;    // the vcal step never reaches this column line
  localparam int LOW_GAIN = 14;   // S/H gain 0.70, below 0.75 of ideal at both gains
  localparam int HIGH_G1 = 15;    // gain-1 feedback of 5 units, 1.32 of ideal at gain 1
  localparam int WIDE_A = 2;      // out_cds swings to 0.8 V, so overrange reaches code 4095
  localparam int WIDE_B = 7;
  localparam int MISSING_ZERO = 9;   // no gain-1 zero code in the missing-code case
  localparam int MISSING_STEP = 10;  // only five gain-1 step codes in the missing-code case

  // Kinds of row

  localparam int PLAIN = 0;
  localparam int NAMED = 1;
  localparam int OVERRANGE = 2;
  localparam int BELOW = 3;
  localparam int DARK = 4;
  localparam int TOP = 5;

  // black level of the last case, in output words
  localparam int BLACK_LEVEL = 1701;

  // Column parameters

  function automatic real vos8_of(input int c);
    return -0.003 + 0.0005 * c;
  endfunction

  function automatic real vos1_of(input int c);
    return 0.002 - 0.0003 * c;
  endfunction

  function automatic real pedestal_of(input int c);
    return 0.026 + 0.0002 * c;
  endfunction

  function automatic real sh_gain_of(input int c);
    return c == STUCK ? 0.0 : (c == LOW_GAIN ? 0.70 : 0.78 + 0.003 * c);
  endfunction

  function automatic real a0_of(input int c);
    return 5000.0 + 1000.0 * (c % 5);
  endfunction

  function automatic real cin8_of(input int c);
    return 8.0 * (1.0 - 0.002 * (c % 4));
  endfunction

  function automatic real cin1_of(input int c);
    return 8.0 * (1.0 - 0.003 * (c % 3));
  endfunction

  function automatic real cf1_of(input int c);
    return c == HIGH_G1 ? 5.0 : 8.0;
  endfunction

  function automatic real cds_high_of(input int c);
    return (c == WIDE_A || c == WIDE_B) ? 0.8 : 0.65;
  endfunction

  // closed-loop gain, as the model has it
  function automatic real loop_gain(input int c, input bit gain8);
    real cin, cf, beta;
    cin = gain8 ? cin8_of(c) : cin1_of(c);
    cf = gain8 ? 1.0 : cf1_of(c);
    beta = cf / (cin + cf);
    return (cin / cf) / (1.0 + 1.0 / (a0_of(c) * beta));
  endfunction

  // ADC input in codes for a column-line step, S/H without curvature
  function automatic real ideal_codes(input int c, input bit gain8, input real step);
    real vos;
    vos = gain8 ? vos8_of(c) : vos1_of(c);
    return (pedestal_of(c) + sh_gain_of(c) * (vos + loop_gain(c, gain8) * step)) / LSB;
  endfunction

  // Clock, row timing and reset

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic row_start = 1'b0;
  logic phi_sh = 1'b0;
  int   tick = 0;
  int   row = 0;
  event row_began;

  always #10 clk = ~clk;

  always @(posedge clk) begin
    tick <= tick == ROW_CLOCKS - 1 ? 0 : tick + 1;
    row_start <= tick == ROW_CLOCKS - 1;
    phi_sh <= tick + 1 >= PHI_SH_RISE && tick + 1 < PHI_SH_FALL;
    if (tick == ROW_CLOCKS - 1) begin
      row <= row + 1;
      -> row_began;
    end
  end

  // Row plan, taken up at the start of each row

  real plan_step = 0.0;
  int  plan_kind = PLAIN;
  real row_step = 0.0;
  int  row_kind = PLAIN;
  real drift [COLUMNS];
  real dither;

  always @(row_began) begin
    row_step = plan_step;
    row_kind = plan_kind;
  end

  assign dither = DITHER * ((row * 3) % 5 - 2);

  // Engine

  logic        start = 1'b0;
  logic        cal_mode, cal_step, force_g1, force_g8, busy;
  logic        adc_valid = 1'b0;
  logic [11:0] adc_code_in = '0;
  logic        adc_gain8_in = 1'b0;
  logic [3:0]  adc_config_in = '0;
  logic [3:0]  adc_column_in = '0;
  logic        out_valid;
  logic [14:0] out_word;
  logic        out_gain8;
  logic [3:0]  out_column;
  logic [3:0]  read_column = '0;
  logic [14:0] read_offset8, read_offset1;
  logic [15:0] read_k8, read_k1;
  logic        read_flag8, read_flag1;
  logic [11:0] black_level = '0;

`ifdef GATE_LEVEL
  cal_engine engine (
`else
  cal_engine #(.COLUMNS(COLUMNS)) engine (
`endif
    .clk(clk), .rst_n(rst_n), .start(start), .row_start(row_start),
    .cal_mode(cal_mode), .cal_step(cal_step), .force_g1(force_g1), .force_g8(force_g8), .busy(busy),
    .adc_valid(adc_valid), .adc_code(adc_code_in), .adc_gain8(adc_gain8_in), .adc_config(adc_config_in),
    .adc_column(adc_column_in),
    .out_valid(out_valid), .out_word(out_word), .out_gain8(out_gain8), .out_column(out_column),
    .read_column(read_column), .read_offset8(read_offset8), .read_offset1(read_offset1),
    .read_k8(read_k8), .read_k1(read_k1), .read_flag8(read_flag8), .read_flag1(read_flag1),
    .black_level(black_level)
  );

  // Columns, driven by the engine's row configuration

  wire [3:0]          row_config = {cal_mode, cal_step, force_g1, force_g8};
  wire [COLUMNS-1:0]  held_gain8;
  wire [4*COLUMNS-1:0] held_config;
  real                held_level [COLUMNS];

  for (genvar c = 0; c < COLUMNS; c++) begin : column
    real v_signal;
    real v_out;

    always @* begin
      if (cal_mode)
        v_signal = V_RESET - drift[c] - dither - ((cal_step && c != NO_STEP) ? CAL_STEP : 0.0);
      else
        v_signal = V_RESET - drift[c] - dither - row_step;
    end

    column_model #(
      .CIN8(cin8_of(c)), .CIN1(cin1_of(c)), .CF1(cf1_of(c)), .A0(a0_of(c)),
      .VOS8(vos8_of(c)), .VOS1(vos1_of(c)), .CDS_HIGH(cds_high_of(c)),
      .PEDESTAL(pedestal_of(c)), .SH_GAIN(sh_gain_of(c))
    ) model (
      .v_reset(V_RESET), .v_signal(v_signal), .phi_sh(phi_sh), .force_g1(force_g1), .force_g8(force_g8),
      .row_config(row_config), .v_out(v_out), .gain8(held_gain8[c]), .held_config(held_config[4*c +: 4])
    );

    always @* held_level[c] = v_out;
  end

  // ADC channel

  real        adc_input = 0.0;
  logic       convert = 1'b0;
  wire [11:0] adc_result;

  adc_model adc (.v_in(adc_input), .convert(convert), .code(adc_result));

  // Checks and their count

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // What the bench saw at the last phi_sh

  bit  [3:0] sampled_config;
  real       sampled_step;
  int        sampled_kind;
  int        sampled_run;
  int        sampled_cal_row;

  // Calibration runs as the bench follows them

  int  run_id = 0;
  bit  run_open = 1'b0;
  int  run_cal_rows = 0;
  int  run_last_row = -10;
  int  run_start_row = -10;
  bit  run_final = 1'b0;
  int  scan_clocks = SCAN_OWN;
  bit  skip_codes = 1'b0;

  int  pass_sum [4][COLUMNS];
  int  pass_count [4][COLUMNS];
  bit  entry_set [2][COLUMNS];

  // Coefficients expected in force

  int  expect_offset [2][COLUMNS];   // [0] gain 8, [1] gain 1
  int  expect_k [2][COLUMNS];
  bit  expect_flag [2][COLUMNS];
  real step_volts_per_code [2][COLUMNS];

  task automatic clear_expectations();
    for (int c = 0; c < COLUMNS; c++)
      for (int g = 0; g < 2; g++) begin
        expect_offset[g][c] = 0;
        expect_k[g][c] = UNITY;
        expect_flag[g][c] = 1'b0;
        step_volts_per_code[g][c] = 0.0;
      end
  endtask

  task automatic clear_passes();
    for (int c = 0; c < COLUMNS; c++) begin
      for (int p = 0; p < 4; p++) begin
        pass_sum[p][c] = 0;
        pass_count[p][c] = 0;
      end
      entry_set[0][c] = 1'b0;
      entry_set[1][c] = 1'b0;
    end
  endtask

  // gain index 0 for gain 8, 1 for gain 1; pass index {gain 1, step}
  task automatic settle_entry(input int c, input int g);
    int zero_pass, step_pass;
    real difference, low, high;
    zero_pass = 2 * g;
    step_pass = 2 * g + 1;
    entry_set[g][c] = 1'b1;
    expect_offset[g][c] = pass_count[zero_pass][c] == 8 ? pass_sum[zero_pass][c] : 0;
    expect_k[g][c] = UNITY;
    expect_flag[g][c] = 1'b1;
    step_volts_per_code[g][c] = 0.0;
    if (pass_count[zero_pass][c] != 8 || pass_count[step_pass][c] != 8)
      return;
    difference = pass_sum[step_pass][c] - pass_sum[zero_pass][c];
    low = g == 0 ? 19660.8 : 2457.6;
    high = g == 0 ? 32768.0 : 4096.0;
    if (difference < low || difference > high)
      return;
    expect_k[g][c] = $rtoi($floor((g == 0 ? 2.0 ** 32 : 2.0 ** 29) / (10.0 * difference) + 0.5));
    expect_flag[g][c] = 1'b0;
    step_volts_per_code[g][c] = 8.0 * CAL_STEP / difference;
  endtask

  // Expected words in flight

  localparam int QUEUE = 256;
  int  queue_word [QUEUE];
  int  queue_column [QUEUE];
  bit  queue_gain8 [QUEUE];
  int  queue_code [QUEUE];
  real queue_step [QUEUE];
  int  queue_kind [QUEUE];
  int  queue_old [QUEUE];
  int  queue_black [QUEUE];
  bit  queue_dark [QUEUE];
  int  queue_head = 0;
  int  queue_tail = 0;
  int  words_checked = 0;
  int  named_checked = 0;
  int  top_codes_seen = 0;
  real worst_error_uv [2];
  real worst_share [2];
  int  lifted_exact = 0;
  int  dark_lifted = 0;
  int  top_lifted = 0;
  int  top_exact = 0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // The level below the offset is kept, so the black level lifts dark noise above word 0.
  function automatic int corrected(input int code, input int offset, input int k, input bit gain8,
                                   input int black);
    longint level, word;
    level = 8 * code - offset;
    word = gain8 ? (level * k + 65536) >>> 17 : (level * k + 8192) >>> 14;
    word += black;
    return word < 0 ? 0 : (word > TOP_WORD ? TOP_WORD : int'(word));
  endfunction

  // Conversion of one column, then its code on the engine's input for one clock

  task automatic convert_column(input int c);
    bit [3:0] config_held;
    int code, g, pass;
    adc_input = held_level[c];
    #1 convert = 1'b1;
    #1 convert = 1'b0;
    code = adc_result;
    config_held = held_config[4*c +: 4];
    check(config_held == sampled_config,
          $sformatf("column %0d returned configuration %b, the engine drove %b", c, config_held, sampled_config));
    if (config_held[3])
      check(held_gain8[c] == config_held[0],
            $sformatf("column %0d gain bit %b under forced configuration %b", c, held_gain8[c], config_held));

    // leave out the codes of the missing-code case
    if (skip_codes && config_held == 4'b1010 && c == MISSING_ZERO)
      return;
    if (skip_codes && config_held == 4'b1110 && c == MISSING_STEP && sampled_cal_row < 27)
      return;

    adc_code_in = code[11:0];
    adc_gain8_in = held_gain8[c];
    adc_config_in = config_held;
    adc_column_in = c[3:0];
    adc_valid = 1'b1;

    if (config_held[3]) begin
      pass = {config_held[1], config_held[2]};
      g = pass >> 1;
      if (sampled_run == run_id && run_open && pass_count[pass][c] < 8) begin
        pass_sum[pass][c] += code;
        pass_count[pass][c]++;
        if (pass_count[pass][c] == 8 && !(pass & 1))
          expect_offset[g][c] = pass_sum[pass][c];
        if (pass_count[pass][c] == 8 && (pass & 1))
          settle_entry(c, g);
      end
    end else begin
      g = held_gain8[c] ? 0 : 1;
      queue_word[queue_tail] = corrected(code, expect_offset[g][c], expect_k[g][c], held_gain8[c],
                                         black_level);
      queue_old[queue_tail] = corrected(code, expect_offset[g][c], expect_k[g][c], held_gain8[c], 0);
      queue_black[queue_tail] = black_level;
      queue_dark[queue_tail] = 8 * code < expect_offset[g][c];
      queue_column[queue_tail] = c;
      queue_gain8[queue_tail] = held_gain8[c];
      queue_code[queue_tail] = code;
      queue_step[queue_tail] = sampled_step;
      queue_kind[queue_tail] = sampled_kind;
      queue_tail = (queue_tail + 1) % QUEUE;
      if (code == 4095)
        top_codes_seen++;
    end

    @(posedge clk);
    #2 adc_valid = 1'b0;
  endtask

  // Snapshot at phi_sh, then the scan of the sixteen columns

  always @(negedge phi_sh) begin
    sampled_config = row_config;
    sampled_step = row_step;
    sampled_kind = row_kind;
    sampled_run = cal_mode ? run_id : -1;
    sampled_cal_row = -1;
    if (cal_mode) begin
      check(run_open && run_cal_rows < 32, $sformatf("calibration row %0d outside a run", row));
      sampled_cal_row = run_cal_rows;
      if (run_cal_rows == 0)
        check(row == run_start_row + 1, $sformatf("first calibration row %0d for a start in row %0d",
                                                  row, run_start_row));
      check(row_config == {1'b1, run_cal_rows[3], run_cal_rows[4], !run_cal_rows[4]},
            $sformatf("calibration row %0d of the run drives %b", run_cal_rows, row_config));
      run_cal_rows++;
      run_last_row = row;
    end else if (run_open) begin
      check(run_cal_rows == 32 || run_cal_rows == 0,
            $sformatf("normal row after %0d calibration rows", run_cal_rows));
    end
  end

  always begin
    @(negedge phi_sh);
    repeat (SCAN_DELAY) @(posedge clk);
    #2;
    for (int c = 0; c < COLUMNS; c++) begin
      convert_column(c);
      if (c < COLUMNS - 1) begin
        repeat (scan_clocks - 1) @(posedge clk);
        #2;
      end
    end
  end

  // Incomplete passes are given up at the second row start after the last calibration row.

  always @(row_began) begin
    if (run_open && run_cal_rows == 32 && row + 1 == run_last_row + 2 && !run_final) begin
      run_final = 1'b1;
      for (int c = 0; c < COLUMNS; c++)
        for (int g = 0; g < 2; g++)
          if (!entry_set[g][c])
            settle_entry(c, g);
    end
  end

  // Corrected words against the expected ones

  always @(posedge clk) begin
    if (rst_n && out_valid) begin
      if (queue_head == queue_tail) begin
        check(1'b0, $sformatf("word %0d from column %0d with no code behind it", out_word, out_column));
      end else begin
        check_word(out_word, out_gain8, out_column);
        queue_head = (queue_head + 1) % QUEUE;
      end
    end
  end

  task automatic check_word(input int word, input bit gain8, input int c);
    int g;
    real target, tolerance;
    words_checked++;
    check(c == queue_column[queue_head] && gain8 == queue_gain8[queue_head],
          $sformatf("word for column %0d gain8 %b, expected column %0d gain8 %b",
                    c, gain8, queue_column[queue_head], queue_gain8[queue_head]));
    check(word == queue_word[queue_head],
          $sformatf("column %0d code %0d gave word %0d, expected %0d",
                    c, queue_code[queue_head], word, queue_word[queue_head]));
    if (queue_black[queue_head] != 0)
      check_black(word, c);
    g = gain8 ? 0 : 1;
    if (expect_flag[g][c])
      return;

    // The tolerance of 1.5 ADC codes on the reading, 1.5 codes on the 60 mV step scaled to the
    // signal and one word of rounding bounds the quantization of a noiseless 8-row calibration.
    case (queue_kind[queue_head])
      NAMED: begin
        target = queue_step[queue_head] * WORD_PER_VOLT + queue_black[queue_head];
        tolerance = 1.5 * step_volts_per_code[g][c] * (1.0 + queue_step[queue_head] / CAL_STEP)
                    * WORD_PER_VOLT + 1.0;
        named_checked++;
        if (magnitude(word - target) / WORD_PER_VOLT * 1.0e6 > worst_error_uv[g])
          worst_error_uv[g] = magnitude(word - target) / WORD_PER_VOLT * 1.0e6;
        if (magnitude(word - target) / tolerance > worst_share[g])
          worst_share[g] = magnitude(word - target) / tolerance;
        check(word >= target - tolerance && word <= target + tolerance,
              $sformatf("column %0d at %0.1f mV gave word %0d, expected %0.1f within %0.1f",
                        c, queue_step[queue_head] * 1.0e3, word, target, tolerance));
      end
      OVERRANGE:
        check(word == TOP_WORD, $sformatf("column %0d overrange code %0d gave word %0d",
                                          c, queue_code[queue_head], word));
      BELOW: begin
        check(8 * queue_code[queue_head] < expect_offset[g][c],
              $sformatf("column %0d code %0d is not below its offset %0d", c, queue_code[queue_head],
                        expect_offset[g][c]));
        check(word == 0, $sformatf("column %0d code %0d below the offset gave word %0d",
                                   c, queue_code[queue_head], word));
      end
      DARK: begin
        check(queue_dark[queue_head], $sformatf("column %0d dark code %0d is not below its offset %0d",
                                                c, queue_code[queue_head], expect_offset[g][c]));
        check(word > 0 && word < queue_black[queue_head],
              $sformatf("column %0d dark code %0d gave word %0d, not between 0 and the black level %0d",
                        c, queue_code[queue_head], word, queue_black[queue_head]));
      end
      default: ;
    endcase
  endtask

  // Words under a black level against the word without it
  task automatic check_black(input int word, input int c);
    int old, black;
    old = queue_old[queue_head];
    black = queue_black[queue_head];
    if (old > 0 && old + black <= TOP_WORD) begin
      lifted_exact++;
      if (old + black > TOP_WORD - 256)
        top_exact++;
      check(word == old + black, $sformatf("column %0d word %0d under black level %0d, %0d without it",
                                           c, word, black, old));
    end
    if (old < TOP_WORD && old + black > TOP_WORD) begin
      top_lifted++;
      check(word == TOP_WORD, $sformatf("column %0d word %0d under black level %0d, %0d without it, not saturated",
                                        c, word, black, old));
    end
    if (queue_dark[queue_head]) begin
      if (word < black)
        dark_lifted++;
      check(word > 0 && word <= black, $sformatf("column %0d dark word %0d under black level %0d",
                                                 c, word, black));
    end
  endtask

  // The row configuration may change only at row_start, except under reset.

  bit [3:0] last_config = '0;
  bit       last_row_start = 1'b0;
  bit       reset_seen = 1'b1;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk) begin
    if (rst_n && !reset_seen && row_config !== last_config && !last_row_start)
      check(1'b0, $sformatf("configuration changed to %b away from row_start", row_config));
    last_config = row_config;
    last_row_start = row_start;
    reset_seen = !rst_n;
  end

  // Steps of the sequence

  task automatic wait_rows(input int count);
    repeat (count) @(row_began);
    #1;
  endtask

  task automatic apply_reset();
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    queue_head = queue_tail;
    clear_expectations();
    run_open = 1'b0;
  endtask

  task automatic request_calibration(input bit at_row_start);
    if (at_row_start)
      @(row_began);
    repeat (START_TICK) @(posedge clk);
    #2;
    run_id++;
    run_open = 1'b1;
    run_start_row = row;
    run_cal_rows = 0;
    run_final = 1'b0;
    clear_passes();
    start = 1'b1;
    @(posedge clk);
    #2 start = 1'b0;
    check(busy === 1'b1, "busy did not rise after start");
  endtask

  task automatic finish_calibration(input string label);
    int rows_left;
    rows_left = 40;
    while (busy && rows_left > 0) begin
      @(row_began or negedge busy);
      if (!busy)
        break;
      rows_left--;
    end
    #1;
    check(!busy, $sformatf("%s: busy still high after 40 rows", label));
    check(run_cal_rows == 32, $sformatf("%s: %0d calibration rows", label, run_cal_rows));
    check(row - run_last_row <= 2, $sformatf("%s: busy fell %0d rows after the last calibration row",
                                             label, row - run_last_row));
    $display("%s: busy fell at clock %0d of row %0d, the last calibration row being %0d",
             label, tick, row, run_last_row);
    check_coefficients(label);
  endtask

  task automatic check_coefficients(input string label);
    int mismatched;
    mismatched = 0;
    for (int c = 0; c < COLUMNS; c++) begin
      // the read port answers one clock after read_column
      read_column = c[3:0];
      @(posedge clk);
      #1;
      if (read_offset8 != expect_offset[0][c] || read_offset1 != expect_offset[1][c]
          || read_k8 != expect_k[0][c] || read_k1 != expect_k[1][c]
          || read_flag8 != expect_flag[0][c] || read_flag1 != expect_flag[1][c])
        mismatched++;
      check(read_offset8 == expect_offset[0][c], $sformatf("%s: column %0d offset8 %0d, expected %0d",
                                                          label, c, read_offset8, expect_offset[0][c]));
      check(read_offset1 == expect_offset[1][c], $sformatf("%s: column %0d offset1 %0d, expected %0d",
                                                          label, c, read_offset1, expect_offset[1][c]));
      check(read_k8 == expect_k[0][c], $sformatf("%s: column %0d k8 %0d, expected %0d",
                                                label, c, read_k8, expect_k[0][c]));
      check(read_k1 == expect_k[1][c], $sformatf("%s: column %0d k1 %0d, expected %0d",
                                                label, c, read_k1, expect_k[1][c]));
      check(read_flag8 == expect_flag[0][c], $sformatf("%s: column %0d flag8 %b, expected %b",
                                                      label, c, read_flag8, expect_flag[0][c]));
      check(read_flag1 == expect_flag[1][c], $sformatf("%s: column %0d flag1 %b, expected %b",
                                                      label, c, read_flag1, expect_flag[1][c]));
      $display("%s: column %2d offset8 %5d k8 %5d flag8 %b offset1 %5d k1 %5d flag1 %b",
               label, c, read_offset8, read_k8, read_flag8, read_offset1, read_k1, read_flag1);
    end
    $display("%s: %0d of %0d columns differ from the codes", label, mismatched, COLUMNS);
  endtask

  // Coefficients against the model's parameters, and the flags each column was built for
  task automatic check_design_intent(input string label);
    real zero, step, ideal_k;
    bit wanted;
    check(pass_sum[1][STUCK] == pass_sum[0][STUCK] && pass_sum[3][STUCK] == pass_sum[2][STUCK],
          $sformatf("%s: the stuck column's codes moved", label));
    check(magnitude(pass_sum[1][NO_STEP] - pass_sum[0][NO_STEP]) <= 16.0
          && magnitude(pass_sum[3][NO_STEP] - pass_sum[2][NO_STEP]) <= 16.0,
          $sformatf("%s: the column without a step measured one", label));
    $display("%s: step sums less zero sums, stuck column %0d and %0d, column without a step %0d and %0d",
             label, pass_sum[1][STUCK] - pass_sum[0][STUCK], pass_sum[3][STUCK] - pass_sum[2][STUCK],
             pass_sum[1][NO_STEP] - pass_sum[0][NO_STEP], pass_sum[3][NO_STEP] - pass_sum[2][NO_STEP]);
    for (int c = 0; c < COLUMNS; c++)
      for (int g = 0; g < 2; g++) begin
        wanted = c == STUCK || c == NO_STEP || c == LOW_GAIN || (g == 1 && c == HIGH_G1);
        if (skip_codes && g == 1 && (c == MISSING_ZERO || c == MISSING_STEP))
          wanted = 1'b1;
        check(expect_flag[g][c] == wanted, $sformatf("%s: column %0d gain %0d flag %b, built for %b",
                                                     label, c, g == 0 ? 8 : 1, expect_flag[g][c], wanted));
        if (wanted || c == STUCK)
          continue;
        zero = ideal_codes(c, g == 0, drift[c]);
        step = ideal_codes(c, g == 0, drift[c] + CAL_STEP) - zero;
        ideal_k = UNITY * (g == 0 ? 3276.8 : 409.6) / step;
        check(expect_offset[g][c] / 8.0 > zero - 1.6 && expect_offset[g][c] / 8.0 < zero + 0.6,
              $sformatf("%s: column %0d gain %0d offset %0d, the parameters give %0.1f codes",
                        label, c, g == 0 ? 8 : 1, expect_offset[g][c], zero));
        check(expect_k[g][c] > ideal_k * (1.0 - 1.5 / step) && expect_k[g][c] < ideal_k * (1.0 + 1.5 / step),
              $sformatf("%s: column %0d gain %0d k %0d, the parameters give %0.1f",
                        label, c, g == 0 ? 8 : 1, expect_k[g][c], ideal_k));
      end
  endtask

  // Named steps at both gains, then overrange and a reading below the offset
  task automatic read_named_rows(input string label);
    real steps [6];
    int named_before;
    steps = '{0.0, 0.030, 0.055, 0.070, 0.300, 0.580};
    named_before = named_checked;
    worst_error_uv = '{0.0, 0.0};
    worst_share = '{0.0, 0.0};
    foreach (steps[index]) begin
      plan_step = steps[index];
      plan_kind = NAMED;
      wait_rows(1);
    end
    plan_step = 0.75;
    plan_kind = OVERRANGE;
    wait_rows(1);
    plan_step = -0.002;
    plan_kind = BELOW;
    wait_rows(1);
    plan_step = 0.010;
    plan_kind = PLAIN;
    wait_rows(3);
    $display("%s: %0d named words checked, worst error %0.1f uV at gain 8 and %0.1f uV at gain 1 on the column line",
             label, named_checked - named_before, worst_error_uv[0], worst_error_uv[1]);
    $display("%s: worst error %0.0f%% of the tolerance at gain 8 and %0.0f%% at gain 1",
             label, 100.0 * worst_share[0], 100.0 * worst_share[1]);
  endtask

  // Dark rows and rows near the top of the word under a black level. The top steps put the
  // word without the black level about 150 words below the top, and about 850 words over it.
  task automatic read_black_rows(input string label);
    real steps [3];
    real top_steps [2];
    steps = '{0.0, 0.030, 0.300};
    top_steps = '{(TOP_WORD - BLACK_LEVEL - 150) / WORD_PER_VOLT, (TOP_WORD - BLACK_LEVEL / 2) / WORD_PER_VOLT};
    lifted_exact = 0;
    dark_lifted = 0;
    top_lifted = 0;
    top_exact = 0;

    // change the black level only with no word in flight
    wait (queue_head == queue_tail);
    black_level = 12'(BLACK_LEVEL);
    foreach (steps[index]) begin
      plan_step = steps[index];
      plan_kind = NAMED;
      wait_rows(1);
    end
    foreach (top_steps[index]) begin
      plan_step = top_steps[index];
      plan_kind = TOP;
      wait_rows(1);
    end
    plan_step = -0.002;
    plan_kind = DARK;
    wait_rows(1);
    plan_step = 0.010;
    plan_kind = PLAIN;
    wait_rows(3);
    check(dark_lifted >= COLUMNS / 2, $sformatf("%s: only %0d dark words below the black level", label, dark_lifted));
    check(top_lifted >= 4, $sformatf("%s: only %0d words taken over the top by the black level", label, top_lifted));
    check(top_exact >= 4, $sformatf("%s: only %0d exact words just under the top", label, top_exact));
    $display("%s: %0d words exactly lifted, %0d of them just under the top, %0d saturated by the black level",
             label, lifted_exact, top_exact, top_lifted);
    $display("%s: %0d dark words between 0 and the black level", label, dark_lifted);
  endtask

  // Sequence

  initial begin
    $display("cal_bench: 16 columns on the model, one ADC channel, 8 us rows");
    foreach (drift[c])
      drift[c] = 0.0;
    clear_expectations();
    clear_passes();
    #55 rst_n = 1'b1;

    // coefficients before any calibration
    $display("case defaults: offset 0 and k 1.0 before any calibration");
    scan_clocks = SCAN_OWN;
    wait_rows(2);
    check_coefficients("defaults");
    plan_step = 0.030;
    wait_rows(2);
    plan_step = 0.300;
    wait_rows(3);

    // every code in its own row
    $display("case own_row: every code converted in its own row");
    request_calibration(1'b1);
    wait_rows(3);
    request_calibration_ignored();
    finish_calibration("own_row");
    check_design_intent("own_row");
    read_named_rows("own_row");

    // codes in their own row and the next, after an offset drift, pixel rows up to the start
    $display("case split_row: six codes in their own row, ten in the next, offsets drifted");
    scan_clocks = SCAN_SPLIT;
    foreach (drift[c])
      drift[c] = 0.0002 * ((c % 3) - 1);
    plan_step = 0.300;
    plan_kind = PLAIN;
    wait_rows(2);
    request_calibration(1'b1);
    finish_calibration("split_row");
    check_design_intent("split_row");
    read_named_rows("split_row");

    // reset in the middle of the gain-8 step pass, then a new calibration
    $display("case reset: reset during the gain-8 step pass, then a new calibration");
    request_calibration(1'b1);
    while (run_cal_rows < 12)
      @(row_began);
    while (tick != PHI_SH_FALL + 40)
      @(posedge clk);
    apply_reset();
    check_after_reset();
    request_calibration(1'b0);
    finish_calibration("reset");
    check_design_intent("reset");
    read_named_rows("reset");

    // codes that never arrive
    $display("case missing: column %0d loses its gain-1 zero codes, column %0d three gain-1 step codes",
             MISSING_ZERO, MISSING_STEP);
    skip_codes = 1'b1;
    request_calibration(1'b1);
    finish_calibration("missing");
    check_design_intent("missing");
    read_named_rows("missing");
    skip_codes = 1'b0;

    // black level on the coefficients of the last calibration
    $display("case black_level: black level of %0d words", BLACK_LEVEL);
    read_black_rows("black_level");

    // overall, once the last scan has drained and before the next one starts
    wait_rows(2);
    repeat (PHI_SH_FALL - 30) @(posedge clk);
    check(queue_head == queue_tail, $sformatf("%0d words never came out",
                                              (queue_tail - queue_head + QUEUE) % QUEUE));
    check(top_codes_seen >= 8, $sformatf("code 4095 seen %0d times in overrange rows", top_codes_seen));
    check(words_checked > 1000, $sformatf("only %0d words checked", words_checked));
    $display("checked %0d words, %0d of them against named steps, %0d checks in all",
             words_checked, named_checked, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a second start while busy must change nothing
  task automatic request_calibration_ignored();
    int rows_before;
    rows_before = run_cal_rows;
    repeat (START_TICK) @(posedge clk);
    #2 start = 1'b1;
    @(posedge clk);
    #2 start = 1'b0;
    $display("start pulsed again in calibration row %0d", rows_before);
  endtask

  task automatic check_after_reset();
    check(!busy && !cal_mode && !cal_step && !force_g1 && !force_g8 && !out_valid,
          "outputs not idle after reset");
    check_coefficients("after_reset");
  endtask

`ifdef DUMP_FILE
  // Dump two windows of split_row, 8 rows (3200 clocks) each: the gain-8 step pass from the rise of
  // cal_step, and the 8 rows from the first row start after busy falls. Depth 2 reaches the cells'
  // pins, which is where the power session attaches the activity.
  initial begin
    wait (scan_clocks == SCAN_SPLIT);
    @(posedge cal_step);
    #5;
    $dumpfile(`DUMP_FILE);
    $dumpvars(2, engine);
    repeat (8 * ROW_CLOCKS) @(posedge clk);
    #5 $dumpoff;
    @(negedge busy);
    @(row_began);
    #5 $dumpon;
    repeat (8 * ROW_CLOCKS) @(posedge clk);
    #5 $dumpoff;
  end
`endif

  // watchdog: no verdict line if the sequence hangs
  initial begin
    #20ms;
    $display("cal_bench: watchdog expired at %0.1f us before the sequence ended", $realtime / 1000.0);
    $finish;
  end

endmodule
