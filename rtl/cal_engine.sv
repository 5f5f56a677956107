// Column calibration engine

module cal_engine #(
  parameter int COLUMNS = 16,
  parameter int COLUMN_BITS = $clog2(COLUMNS)
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,        // request a calibration
  input  logic                   row_start,    // one-clock pulse at the start of each row
  output logic                   cal_mode,     // to the row driver, held for whole rows
  output logic                   cal_step,
  output logic                   force_g1,
  output logic                   force_g8,
  output logic                   busy,
  input  logic                   adc_valid,
  input  logic [11:0]            adc_code,
  input  logic                   adc_gain8,
  input  logic [3:0]             adc_config,   // {cal_mode, cal_step, force_g1, force_g8} latched with the gain bit
  input  logic [COLUMN_BITS-1:0] adc_column,
  output logic                   out_valid,
  output logic [14:0]            out_word,
  output logic                   out_gain8,
  output logic [COLUMN_BITS-1:0] out_column,
  input  logic [COLUMN_BITS-1:0] read_column,  // coefficient read port
  output logic [14:0]            read_offset8,
  output logic [14:0]            read_offset1,
  output logic [15:0]            read_k8,
  output logic [15:0]            read_k1,
  output logic                   read_flag8,
  output logic                   read_flag1,
  input  logic [11:0]            black_level   // added to every word, in output words
);

  localparam int PASS_ROWS = 8;
  localparam int ENTRY_BITS = COLUMN_BITS + 1;
  localparam int ENTRIES = 2 * COLUMNS;
  localparam int CAL_ROWS = 4 * PASS_ROWS;
  localparam logic [15:0] UNITY = 16'd16384;

  // step sums scaled to gain 8 (D, or 8 D at gain 1) within 0.75 to 1.25 of 8 x 3276.8
  localparam int SCALED_MIN = 19661;
  localparam int SCALED_MAX = 32768;

  // 3 offset fraction bits and 14 gain fraction bits
  localparam int FRACTION_BITS = 17;

  // shift of gain-1 words against gain-8 words
  localparam int GAIN1_SHIFT = 3;

  localparam int GAIN8_DROP = FRACTION_BITS;
  localparam int GAIN1_DROP = FRACTION_BITS - GAIN1_SHIFT;

  // ADC input register, its data loaded with valid codes only

  logic                   in_valid;
  logic [11:0]            in_code;
  logic                   in_gain8;
  logic [3:0]             in_config;
  logic [COLUMN_BITS-1:0] in_column;
  logic                   input_clk;

  cal_clock_gate input_gate (.clk(clk), .enable(adc_valid), .gated_clk(input_clk));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      in_valid <= 1'b0;
    else
      in_valid <= adc_valid;
  end

  always_ff @(posedge input_clk) begin
    in_code <= adc_code;
    in_gain8 <= adc_gain8;
    in_config <= adc_config;
    in_column <= adc_column;
  end

  // Sequencer

  typedef enum logic [2:0] {IDLE, ARMED, RUNNING, DRAINING, FINISHING} state_t;

  state_t     state;
  logic [4:0] cal_row;       // {gain 1, step, row of the pass}
  logic [4:0] next_row;
  logic       all_done;

  assign next_row = cal_row + 5'd1;

  // change the row configuration only at row_start
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cal_row <= '0;
      busy <= 1'b0;
      cal_mode <= 1'b0;
      cal_step <= 1'b0;
      force_g1 <= 1'b0;
      force_g8 <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state <= ARMED;
            busy <= 1'b1;
          end
        ARMED:
          if (row_start) begin
            state <= RUNNING;
            cal_row <= '0;
            cal_mode <= 1'b1;
            cal_step <= 1'b0;
            force_g1 <= 1'b0;
            force_g8 <= 1'b1;
          end
        RUNNING:
          if (row_start) begin
            if (cal_row == 5'(CAL_ROWS - 1)) begin
              state <= DRAINING;
              cal_mode <= 1'b0;
              cal_step <= 1'b0;
              force_g1 <= 1'b0;
              force_g8 <= 1'b0;
            end else begin
              cal_row <= next_row;
              cal_step <= next_row[3];
              force_g1 <= next_row[4];
              force_g8 <= !next_row[4];
            end
          end
        // Codes of the last calibration row arrive before the next row's sample, so every
        // code has arrived by the second row_start after it and missing ones are given up.
        DRAINING:
          if (all_done) begin
            state <= IDLE;
            busy <= 1'b0;
          end else if (row_start) begin
            state <= FINISHING;
          end
        FINISHING:
          if (all_done) begin
            state <= IDLE;
            busy <= 1'b0;
          end
        default:
          state <= IDLE;
      endcase
    end
  end

  // Coefficient store and calibration sums

  logic [COLUMNS-1:0][14:0] offset8;
  logic [COLUMNS-1:0][14:0] offset1;
  logic [COLUMNS-1:0][15:0] k8;
  logic [COLUMNS-1:0][15:0] k1;
  logic [COLUMNS-1:0]       flag8;
  logic [COLUMNS-1:0]       flag1;

  // one step sum a column, used by gain 8 and then by gain 1
  logic [COLUMNS-1:0][14:0] step_sum;

  // pass and count of the codes taken last for each column
  logic [COLUMNS-1:0][1:0]  column_pass;
  logic [COLUMNS-1:0][3:0]  column_count;

  // passes complete, and coefficients written, for gain 8 (low half) and gain 1 (high half)
  logic [ENTRIES-1:0]       zero_ok;
  logic [ENTRIES-1:0]       step_ok;
  logic [ENTRIES-1:0]       written;

  assign all_done = &written;

  // label each code by the configuration returned beside it
  logic        code_cal;
  logic [1:0]  code_pass;      // {gain 1, step}
  logic        code_fresh;
  logic        code_taken;
  logic [3:0]  code_count;
  logic [14:0] code_sum;
  logic [14:0] code_prior;

  assign code_pass = {in_config[1], in_config[2]};
  assign code_cal = in_valid && in_config[3] && busy && (in_config[1] != in_config[0])
                    && in_column < COLUMNS;

  // A code of another pass than the column's last one starts that pass afresh, which
  // also drops codes left over from a calibration cut short by reset.
  assign code_fresh = column_pass[in_column] != code_pass || column_count[in_column] == 4'd0;
  assign code_taken = code_cal && (code_fresh || column_count[in_column] != 4'(PASS_ROWS));
  assign code_count = code_fresh ? 4'd1 : column_count[in_column] + 4'd1;

  always_comb begin
    case (code_pass)
      2'b00:   code_prior = offset8[in_column];
      2'b10:   code_prior = offset1[in_column];
      default: code_prior = step_sum[in_column];
    endcase
  end

  assign code_sum = (code_fresh ? 15'd0 : code_prior) + 15'(in_code);

  // Divider scheduling

  // entries are numbered by column, gain 8 first and then gain 1
  typedef enum logic [2:0] {WAITING, DIFFERENCE, CHECK, DIVIDING, COMMIT} divide_state_t;

  divide_state_t          divide_state;
  logic [ENTRIES-1:0]     pending;
  logic                   entry_found;
  logic [ENTRY_BITS-1:0]  entry_next;
  logic                   next_gain1;
  logic [COLUMN_BITS-1:0] next_column;
  logic [ENTRY_BITS-1:0]  entry;
  logic                   entry_gain1;
  logic [COLUMN_BITS-1:0] entry_column;
  logic                   entry_measured;
  logic                   entry_zero_ok;
  logic [14:0]            entry_step;
  logic [14:0]            entry_offset;
  logic signed [15:0]     difference;
  logic signed [18:0]     scaled;
  logic [17:0]            scaled5;
  logic                   divide_start;
  logic                   divider_done;
  logic [14:0]            quotient;
  logic [15:0]            commit_k;
  logic                   commit_flag;

  // A pass left incomplete is taken up once the codes must all have arrived.
  assign pending = ~written & (step_ok | {ENTRIES{state == FINISHING}});

  // find the lowest pending entry
  always_comb begin
    entry_found = 1'b0;
    entry_next = '0;
    for (int index = ENTRIES - 1; index >= 0; index--) begin
      if (pending[index]) begin
        entry_found = 1'b1;
        entry_next = ENTRY_BITS'(index);
      end
    end
  end

  // Calibration clock
  // The divider, the scheduler and the column stores take their clock through this gate, so
  // that between calibrations the free-running clock reaches only the correction path. Its
  // enable must cover the enable of every gate behind it.
  logic calibration_clk;

  cal_clock_gate calibration_gate (
    .clk(clk),
    .enable((state == IDLE && start) || code_taken || divide_state != WAITING || entry_found),
    .gated_clk(calibration_clk)
  );

  assign next_gain1 = entry_next >= COLUMNS;
  assign next_column = COLUMN_BITS'(next_gain1 ? entry_next - COLUMNS : entry_next);
  assign entry_gain1 = entry >= COLUMNS;
  assign entry_column = COLUMN_BITS'(entry_gain1 ? entry - COLUMNS : entry);

  // measured step scaled to gain 8, so both gains share one range and one divisor
  assign scaled = entry_gain1 ? 19'(difference) <<< 3 : 19'(difference);

  // k = round(2^32 / (10 scaled)), with half the divisor added to the dividend
  cal_divider #(
    .DIVIDEND_BITS(33),
    .DIVISOR_BITS(19),
    .QUOTIENT_BITS(15)
  ) divider (
    .clk(calibration_clk),
    .rst_n(rst_n),
    .start(divide_start),
    .dividend({1'b1, 14'd0, scaled5}),
    .divisor({scaled5, 1'b0}),
    .busy(),
    .done(divider_done),
    .quotient(quotient)
  );

  // Scheduler data are clocked only while an entry is in hand or waiting.
  logic schedule_clk;

  cal_clock_gate schedule_gate (
    .clk(calibration_clk),
    .enable(divide_state != WAITING || entry_found),
    .gated_clk(schedule_clk)
  );

  // take an entry, form its step, then divide or give it k = 1 with its flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_state <= WAITING;
      divide_start <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      case (divide_state)
        WAITING:
          if (entry_found)
            divide_state <= DIFFERENCE;
        DIFFERENCE:
          divide_state <= CHECK;
        CHECK:
          if (entry_measured && scaled >= 19'(SCALED_MIN) && scaled <= 19'(SCALED_MAX)) begin
            divide_state <= DIVIDING;
            divide_start <= 1'b1;
          end else begin
            divide_state <= COMMIT;
          end
        DIVIDING:
          if (divider_done)
            divide_state <= COMMIT;
        COMMIT:
          divide_state <= WAITING;
        default:
          divide_state <= WAITING;
      endcase
    end
  end

  always_ff @(posedge schedule_clk) begin
    case (divide_state)
      WAITING:
        if (entry_found) begin
          entry <= entry_next;
          entry_measured <= zero_ok[entry_next] && step_ok[entry_next];
          entry_zero_ok <= zero_ok[entry_next];
          entry_step <= step_sum[next_column];
          entry_offset <= next_gain1 ? offset1[next_column] : offset8[next_column];
        end
      DIFFERENCE:
        difference <= $signed({1'b0, entry_step}) - $signed({1'b0, entry_offset});
      CHECK:
        if (entry_measured && scaled >= 19'(SCALED_MIN) && scaled <= 19'(SCALED_MAX)) begin
          scaled5 <= {scaled[15:0], 2'b00} + 18'(scaled[15:0]);
        end else begin
          commit_k <= UNITY;
          commit_flag <= 1'b1;
        end
      DIVIDING:
        if (divider_done) begin
          commit_k <= {1'b0, quotient};
          commit_flag <= 1'b0;
        end
      default: ;
    endcase
  end

  // Store writes, on two gated clocks a column

  logic               commit;
  logic               clear_passes;
  logic [COLUMNS-1:0] store_enables;
  logic               store_written;
  logic               store_changed;

  assign commit = divide_state == COMMIT;
  assign clear_passes = state == IDLE && start;

  for (genvar c = 0; c < COLUMNS; c++) begin : column
    logic code_here;
    logic commit_here;
    logic store_enable;
    logic store_clk;
    logic sums_clk;

    assign code_here = code_taken && in_column == COLUMN_BITS'(c);
    assign commit_here = commit && entry_column == COLUMN_BITS'(c);
    assign store_enable = (code_here && !code_pass[0]) || commit_here;
    assign store_enables[c] = store_enable;

    cal_clock_gate store_gate (.clk(calibration_clk), .enable(store_enable), .gated_clk(store_clk));
    cal_clock_gate sums_gate (
      .clk(calibration_clk),
      .enable(clear_passes || code_here || commit_here),
      .gated_clk(sums_clk)
    );

    // Zero sums accumulate in the offsets, and a zero pass that never completed clears its
    // offset at commit. The coefficients are kept until they are rewritten.
    always_ff @(posedge store_clk or negedge rst_n) begin
      if (!rst_n) begin
        offset8[c] <= '0;
        offset1[c] <= '0;
        k8[c] <= UNITY;
        k1[c] <= UNITY;
        flag8[c] <= 1'b0;
        flag1[c] <= 1'b0;
      end else begin
        if (code_here && code_pass == 2'b00)
          offset8[c] <= code_sum;
        if (code_here && code_pass == 2'b10)
          offset1[c] <= code_sum;
        if (commit_here) begin
          if (entry_gain1) begin
            k1[c] <= commit_k;
            flag1[c] <= commit_flag;
            if (!entry_zero_ok)
              offset1[c] <= '0;
          end else begin
            k8[c] <= commit_k;
            flag8[c] <= commit_flag;
            if (!entry_zero_ok)
              offset8[c] <= '0;
          end
        end
      end
    end

    // The pass records and step sums have no reset, because a start clears the records and
    // a step sum is used only after its pass has written it.
    always_ff @(posedge sums_clk) begin
      // clear the pass records at start
      if (clear_passes) begin
        column_pass[c] <= '0;
        column_count[c] <= '0;
        zero_ok[c] <= 1'b0;
        zero_ok[COLUMNS + c] <= 1'b0;
        step_ok[c] <= 1'b0;
        step_ok[COLUMNS + c] <= 1'b0;
      end

      // accumulate a calibration code
      if (code_here) begin
        column_pass[c] <= code_pass;
        column_count[c] <= code_count;
        if (code_pass[0])
          step_sum[c] <= code_sum;
        if (code_pass == 2'b00)
          zero_ok[c] <= code_count == 4'(PASS_ROWS);
        if (code_pass == 2'b10)
          zero_ok[COLUMNS + c] <= code_count == 4'(PASS_ROWS);
        if (code_pass == 2'b01)
          step_ok[c] <= code_count == 4'(PASS_ROWS);
        if (code_pass == 2'b11)
          step_ok[COLUMNS + c] <= code_count == 4'(PASS_ROWS);
      end
    end

    // Every entry counts as written out of reset, so nothing is pending before a start.
    always_ff @(posedge sums_clk or negedge rst_n) begin
      if (!rst_n) begin
        written[c] <= 1'b1;
        written[COLUMNS + c] <= 1'b1;
      end else begin
        if (clear_passes) begin
          written[c] <= 1'b0;
          written[COLUMNS + c] <= 1'b0;
        end
        if (commit_here && !entry_gain1)
          written[c] <= 1'b1;
        if (commit_here && entry_gain1)
          written[COLUMNS + c] <= 1'b1;
      end
    end
  end

  // Correction pipeline, each stage's data clocked only behind a valid code

  logic                     look_valid;
  logic                     look_gain8;
  logic [COLUMN_BITS-1:0]   look_column;
  logic [11:0]              look_code;
  logic [14:0]              look_offset;
  logic [15:0]              look_k;
  logic                     level_valid;
  logic                     level_gain8;
  logic [COLUMN_BITS-1:0]   level_column;
  logic signed [15:0]       level;
  logic [15:0]              level_k;
  logic                     half_valid;
  logic                     half_gain8;
  logic [COLUMN_BITS-1:0]   half_column;
  logic signed [23:0]       half_low;
  logic signed [23:0]       half_high;
  logic                     product_valid;
  logic                     product_gain8;
  logic [COLUMN_BITS-1:0]   product_column;
  logic signed [31:0]       product;
  logic [11:0]              product_black;
  logic                     code_normal;
  logic signed [16:0]       difference_level;
  logic signed [31:0]       rounded8;
  logic signed [31:0]       rounded1;
  logic signed [31:0]       rounded;
  logic signed [31:0]       lifted;
  logic                     look_clk;
  logic                     level_clk;
  logic                     half_clk;
  logic                     product_clk;
  logic                     out_clk;

  assign code_normal = in_valid && !in_config[3] && in_column < COLUMNS;

  // Eighths of a code above the offset, negative in the dark. The black level keeps
  // negative words above 0, so the level is not clamped here.
  assign difference_level = $signed({2'b00, look_code, 3'b000}) - $signed({2'b00, look_offset});

  // round to nearest as the fraction bits are dropped
  assign rounded8 = ((product >>> (GAIN8_DROP - 1)) + 32'sd1) >>> 1;
  assign rounded1 = ((product >>> (GAIN1_DROP - 1)) + 32'sd1) >>> 1;
  assign rounded = product_gain8 ? rounded8 : rounded1;
  assign lifted = rounded + $signed({20'd0, product_black});

  cal_clock_gate look_gate (.clk(clk), .enable(code_normal), .gated_clk(look_clk));
  cal_clock_gate level_gate (.clk(clk), .enable(look_valid), .gated_clk(level_clk));
  cal_clock_gate half_gate (.clk(clk), .enable(level_valid), .gated_clk(half_clk));
  cal_clock_gate product_gate (.clk(clk), .enable(half_valid), .gated_clk(product_clk));
  cal_clock_gate out_gate (.clk(clk), .enable(product_valid), .gated_clk(out_clk));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      look_valid <= 1'b0;
      level_valid <= 1'b0;
      half_valid <= 1'b0;
      product_valid <= 1'b0;
      out_valid <= 1'b0;
    end else begin
      look_valid <= code_normal;
      level_valid <= look_valid;
      half_valid <= level_valid;
      product_valid <= half_valid;
      out_valid <= product_valid;
    end
  end

  // look up the column's coefficients
  always_ff @(posedge look_clk) begin
    look_gain8 <= in_gain8;
    look_column <= in_column;
    look_code <= in_code;
    look_offset <= in_gain8 ? offset8[in_column] : offset1[in_column];
    look_k <= in_gain8 ? k8[in_column] : k1[in_column];
  end

  // subtract the offset
  always_ff @(posedge level_clk) begin
    level_gain8 <= look_gain8;
    level_column <= look_column;
    level <= difference_level[15:0];
    level_k <= look_k;
  end

  // multiply by each byte of k
  always_ff @(posedge half_clk) begin
    half_gain8 <= level_gain8;
    half_column <= level_column;
    half_low <= level * $signed({1'b0, level_k[7:0]});
    half_high <= level * $signed({1'b0, level_k[15:8]});
  end

  // Join the halves, and take the black level into a register, which keeps the static
  // input's delay off the path to the word.
  always_ff @(posedge product_clk) begin
    product_gain8 <= half_gain8;
    product_column <= half_column;
    product <= half_low + (half_high <<< 8);
    product_black <= black_level;
  end

  // Add the black level and saturate to the word. These registers keep their reset, so the
  // outputs are known before the first word.
  always_ff @(posedge out_clk or negedge rst_n) begin
    if (!rst_n) begin
      out_word <= '0;
      out_gain8 <= 1'b0;
      out_column <= '0;
    end else begin
      out_gain8 <= product_gain8;
      out_column <= product_column;
      if (lifted < 0)
        out_word <= '0;
      else if (lifted > 32'sd32767)
        out_word <= 15'd32767;
      else
        out_word <= lifted[14:0];
    end
  end

  // Read port, one clock behind read_column

  // The port loads when the column changes or the store was written a clock before.
  logic [COLUMN_BITS-1:0] read_last;
  logic                   read_clk;

  assign store_written = |store_enables;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_last <= '0;
      store_changed <= 1'b0;
    end else begin
      read_last <= read_column;
      store_changed <= store_written;
    end
  end

  cal_clock_gate read_gate (
    .clk(clk),
    .enable(read_column != read_last || store_changed),
    .gated_clk(read_clk)
  );

  always_ff @(posedge read_clk or negedge rst_n) begin
    if (!rst_n) begin
      read_offset8 <= '0;
      read_offset1 <= '0;
      read_k8 <= UNITY;
      read_k1 <= UNITY;
      read_flag8 <= 1'b0;
      read_flag1 <= 1'b0;
    end else if (read_column < COLUMNS) begin
      read_offset8 <= offset8[read_column];
      read_offset1 <= offset1[read_column];
      read_k8 <= k8[read_column];
      read_k1 <= k1[read_column];
      read_flag8 <= flag8[read_column];
      read_flag1 <= flag1[read_column];
    end else begin
      read_offset8 <= '0;
      read_offset1 <= '0;
      read_k8 <= UNITY;
      read_k1 <= UNITY;
      read_flag8 <= 1'b0;
      read_flag1 <= 1'b0;
    end
  end

endmodule
