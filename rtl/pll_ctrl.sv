// PLL control logic
`timescale 1ns/1fs

module pll_ctrl #(
  parameter int START_CYCLES        = 500,
  parameter int BAND_CYCLES         = 400,  // 8 us, the string filter stretches an 8-code VREG step to 6.5 us at slow
  parameter int TRIAL_CYCLES        = 128,
  parameter int PRESET_CYCLES       = 100,  // 2 us, the 3/8 to 5/8 step settles to 10 mV in 1.58 us at slow and -40 C
  parameter int GAIN_CYCLES         = 1024,
  parameter int LOCK_CYCLES         = 96,
  parameter int UNLOCK_CYCLES       = 4,
  parameter int LOCK_TIMEOUT_CYCLES = 500,
  parameter int BAND_TOLERANCE      = 8,
  parameter int GAIN_TARGET         = 833
) (
  input  logic       ref_clk, rst_n,
  input  logic       fb_clk,
  input  logic       standby,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [2:0] div_p,
  output logic [3:0] icp,
  output logic       reg_en, div_en, cp_en, preset,
  output logic [1:0] psel,
  input  logic       phase_ok,
  output logic       lock
);

  localparam logic [4:0] TOP_CODE = 5'd31;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;
  localparam logic [1:0] PRESET_MID = 2'b00;
  localparam logic [1:0] PRESET_LOW = 2'b01;
  localparam logic [1:0] PRESET_HIGH = 2'b10;
  localparam int FIRST_HOLD_CYCLES = (BAND_CYCLES > PRESET_CYCLES) ? BAND_CYCLES : PRESET_CYCLES;
  localparam logic [11:0] COUNT_MAX = 12'hfff;

  typedef enum logic [3:0] {
    OFF, START, SETTLE, COUNT, GAIN_HOLD, GAIN_COUNT, CENTER, TRACK, LOCKED, STANDBY, FAIL
  } state_t;

  typedef enum logic [1:0] {
    TRIAL_SEARCH, TRIAL_LOW, TRIAL_HIGH, TRIAL_OVERRIDE
  } trial_t;

  // Reset release synchroniser
  logic reset_meta, reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end

  // Feedback Gray counter
  // The divider holds FB low while div_en is low, which it is from reset, so
  // this domain sees no clock edge near the release of rst_n.
  logic [9:0] fb_binary, fb_gray, fb_binary_next;

  assign fb_binary_next = fb_binary + 10'd1;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // Sample the Gray count on the falling reference edge
  logic [9:0] gray_meta, gray_sync;

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  // Convert to binary and take the step since the last edge
  logic [9:0] fb_sampled, fb_previous, fb_step;

  for (genvar i = 0; i < 10; i++) begin : gray_to_binary
    assign fb_sampled[i] = ^(gray_sync >> i);
  end

  assign fb_step = fb_sampled - fb_previous;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) fb_previous <= '0;
    else fb_previous <= fb_sampled;

  // Synchronise the standby request and the phase window
  logic standby_meta, standby_sync, phase_meta, phase_sync;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      standby_meta <= 1'b0;
      standby_sync <= 1'b0;
      phase_meta <= 1'b0;
      phase_sync <= 1'b0;
    end else begin
      standby_meta <= standby;
      standby_sync <= standby_meta;
      phase_meta <= phase_ok;
      phase_sync <= phase_meta;
    end

  // Register writes
  logic write_control, write_divide, write_band, write_current, write_status, write_refused;
  logic divide_valid, enable_written, recalibrate_written;

  assign enable_written = reg_wdata[0];
  assign recalibrate_written = reg_wdata[1];

  assign divide_valid = reg_wdata >= 8'd8 && reg_wdata <= 8'd12;

  always_comb begin
    write_control = 1'b0;
    write_divide = 1'b0;
    write_band = 1'b0;
    write_current = 1'b0;
    write_status = 1'b0;
    write_refused = 1'b0;
    if (reg_we)
      case (reg_addr)
        3'd0: write_control = 1'b1;
        3'd1: if (divide_valid) write_divide = 1'b1; else write_refused = 1'b1;
        3'd2: if (reg_wdata <= 8'd31) write_band = 1'b1; else write_refused = 1'b1;
        3'd3: if (reg_wdata <= 8'd15) write_current = 1'b1; else write_refused = 1'b1;
        3'd4: write_status = 1'b1;
        default: write_refused = 1'b1;
      endcase
  end

  // Frequency and gain arithmetic
  function automatic logic [11:0] add_count(input logic [11:0] total, input logic [9:0] step);
    logic [12:0] sum;
    sum = {1'b0, total} + {3'b000, step};
    return sum[12] ? COUNT_MAX : sum[11:0];
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] count);
    return (count >= 12'(TRIAL_CYCLES)) ? count - 12'(TRIAL_CYCLES) : 12'(TRIAL_CYCLES) - count;
  endfunction

  function automatic logic [7:0] saturate_byte(input logic signed [12:0] value);
    if (value < 0) return 8'd0;
    if (value > 13'sd255) return 8'd255;
    return 8'(value);
  endfunction

  // The code is round(GAIN_TARGET / D) - 1, clamped to 3..15. Each rounding
  // step compares D with the constant 2 * GAIN_TARGET / (2k - 1), so no divider
  // is built.
  function automatic logic [3:0] pump_code(input logic [11:0] difference);
    logic [3:0] code;
    code = 4'd3;
    for (int k = 5; k <= 16; k++)
      if (int'(difference) <= (2 * GAIN_TARGET) / (2 * k - 1)) code = 4'(k - 1);
    return code;
  endfunction

  // Controller state
  state_t state, state_next;
  trial_t trial, trial_next;
  logic [15:0] timer, timer_next;
  logic [4:0] trial_bit, trial_bit_next;
  logic [4:0] search_code, search_code_next;
  logic [11:0] window, window_next, window_sum;
  logic [11:0] low_count, low_count_next;
  logic low_valid, low_valid_next;
  logic [11:0] high_count, high_count_next;
  logic [11:0] gain_low, gain_low_next;
  logic gain_second, gain_second_next;
  logic retried, retried_next;

  // Lock detector state
  logic signed [2:0] drift, drift_next;
  logic signed [11:0] drift_sum;
  logic [7:0] qualify, qualify_next;
  logic [2:0] phase_low, phase_low_next;
  logic moved;

  // Register state
  logic enable, band_override, current_override;
  logic [4:0] band_code;
  logic [3:0] current_code;
  logic [7:0] count_value, count_value_next;
  logic [7:0] gain_value, gain_value_next;
  logic calibration_done, calibration_done_next;
  logic calibration_fail, calibration_fail_next;
  logic lost_lock, lost_lock_set;
  logic bad_write;

  // Outputs held in flip-flops
  logic [4:0] band_next;
  logic [3:0] icp_next;
  logic reg_en_next, div_en_next, cp_en_next, preset_next, lock_next;
  logic [1:0] psel_next;

  assign window_sum = add_count(window, fb_step);
  assign drift_sum = 12'(drift) + 12'sd1 - $signed({2'b00, fb_step});
  assign moved = drift_sum >= 12'sd2 || drift_sum <= -12'sd2;

  // Search bookkeeping for the trial that ends this cycle
  logic [11:0] trial_count;
  logic trial_keeps;
  logic [4:0] kept_code;
  logic [12:0] gain_difference;

  assign trial_count = window_sum;
  assign trial_keeps = trial_count <= 12'(TRIAL_CYCLES);
  assign kept_code = search_code | trial_bit;
  assign gain_difference = {1'b0, gain_low} - {1'b0, window_sum};

  logic choose, top_only;

  always_comb begin
    choose = 1'b0;
    top_only = 1'b0;
    state_next = state;
    trial_next = trial;
    timer_next = (timer != 0) ? timer - 16'd1 : 16'd0;
    trial_bit_next = trial_bit;
    search_code_next = search_code;
    window_next = window;
    low_count_next = low_count;
    low_valid_next = low_valid;
    high_count_next = high_count;
    gain_low_next = gain_low;
    gain_second_next = gain_second;
    retried_next = retried;
    drift_next = drift;
    qualify_next = qualify;
    phase_low_next = phase_low;
    count_value_next = count_value;
    gain_value_next = gain_value;
    calibration_done_next = calibration_done;
    calibration_fail_next = calibration_fail;
    lost_lock_set = 1'b0;
    band_next = band;
    icp_next = icp;
    reg_en_next = reg_en;
    div_en_next = div_en;
    cp_en_next = cp_en;
    preset_next = preset;
    psel_next = psel;
    lock_next = lock;

    case (state)
      OFF: ;

      // Wait for the ring to start at the top code with the divider held
      START:
        if (timer == 16'd1) begin
          div_en_next = 1'b1;
          search_code_next = '0;
          low_valid_next = 1'b0;
          if (band_override) begin
            trial_next = TRIAL_OVERRIDE;
            band_next = band_code;
          end else begin
            trial_next = TRIAL_SEARCH;
            trial_bit_next = FIRST_TRIAL;
            band_next = FIRST_TRIAL;
          end
          timer_next = 16'(BAND_CYCLES);
          state_next = SETTLE;
        end

      // Let VREG settle on the trial band
      SETTLE:
        if (timer == 16'd1) begin
          window_next = '0;
          timer_next = 16'(TRIAL_CYCLES);
          state_next = COUNT;
        end

      // Count FB over the trial window and decide
      COUNT: begin
        window_next = window_sum;
        if (timer == 16'd1) begin
          count_value_next = saturate_byte({1'b0, trial_count});
          timer_next = 16'(BAND_CYCLES);
          state_next = SETTLE;
          if (trial_count == 0) begin
            if (retried) state_next = FAIL;
            else state_next = START;
          end else
            case (trial)
              TRIAL_OVERRIDE: begin
                low_count_next = trial_count;
                if (current_override) state_next = CENTER;
                else state_next = GAIN_HOLD;
                timer_next = 16'(FIRST_HOLD_CYCLES);
              end

              TRIAL_SEARCH: begin
                if (trial_keeps) begin
                  search_code_next = kept_code;
                  low_count_next = trial_count;
                  low_valid_next = 1'b1;
                end
                if (trial_bit != 5'b00001) begin
                  trial_bit_next = trial_bit >> 1;
                  band_next = (trial_keeps ? kept_code : search_code) | (trial_bit >> 1);
                end else if (trial_keeps) begin
                  trial_bit_next = '0;
                  if (kept_code == TOP_CODE) begin
                    choose = 1'b1;
                    top_only = 1'b1;
                  end else begin
                    trial_next = TRIAL_HIGH;
                    band_next = kept_code + 5'd1;
                  end
                end else begin
                  trial_bit_next = '0;
                  high_count_next = trial_count;
                  if (low_valid) begin
                    choose = 1'b1;
                  end else begin
                    trial_next = TRIAL_LOW;
                    band_next = search_code;
                  end
                end
              end

              TRIAL_LOW: begin
                low_count_next = trial_count;
                low_valid_next = 1'b1;
                choose = 1'b1;
              end

              TRIAL_HIGH: begin
                high_count_next = trial_count;
                choose = 1'b1;
              end
            endcase

          // Choose the nearer of the code and the code above it
          if (choose) begin
            if (current_override) state_next = CENTER;
            else state_next = GAIN_HOLD;
            if (top_only || distance(low_count_next) <= distance(high_count_next)) begin
              band_next = search_code_next;
              count_value_next = saturate_byte({1'b0, low_count_next});
              if (distance(low_count_next) > 12'(BAND_TOLERANCE)) state_next = FAIL;
            end else begin
              band_next = search_code_next + 5'd1;
              count_value_next = saturate_byte({1'b0, high_count_next});
              if (distance(high_count_next) > 12'(BAND_TOLERANCE)) state_next = FAIL;
            end
            timer_next = 16'(FIRST_HOLD_CYCLES);
          end

          // Hold VCTRL at 3/8 VDD for the first gain count
          if (state_next == GAIN_HOLD) begin
            gain_second_next = 1'b0;
            psel_next = PRESET_LOW;
          end

          // Stop the divider so that it can be released on a reference edge
          if (state_next == CENTER) begin
            icp_next = current_code;
            psel_next = PRESET_MID;
            div_en_next = 1'b0;
          end
        end
      end

      // Hold the gain preset level
      GAIN_HOLD:
        if (timer == 16'd1) begin
          window_next = '0;
          timer_next = 16'(GAIN_CYCLES);
          state_next = GAIN_COUNT;
        end

      // Count FB at each preset level and set the pump code
      GAIN_COUNT: begin
        window_next = window_sum;
        if (timer == 16'd1) begin
          if (window_sum == 0) begin
            if (retried) state_next = FAIL;
            else state_next = START;
          end else if (!gain_second) begin
            gain_low_next = window_sum;
            gain_second_next = 1'b1;
            psel_next = PRESET_HIGH;
            timer_next = 16'(PRESET_CYCLES);
            state_next = GAIN_HOLD;
          end else begin
            gain_value_next = saturate_byte($signed(gain_difference));
            if ($signed(gain_difference) <= 0) begin
              state_next = FAIL;
            end else begin
              icp_next = pump_code(12'(gain_difference));
              psel_next = PRESET_MID;
              div_en_next = 1'b0;
              timer_next = 16'(PRESET_CYCLES);
              state_next = CENTER;
            end
          end
        end
      end

      // Return VCTRL to mid-window, then close the loop
      CENTER:
        if (timer == 16'd1) begin
          preset_next = 1'b0;
          div_en_next = 1'b1;
          cp_en_next = 1'b1;
          drift_next = '0;
          qualify_next = '0;
          phase_low_next = '0;
          calibration_done_next = 1'b1;
          timer_next = 16'(LOCK_TIMEOUT_CYCLES);
          state_next = TRACK;
        end

      // Qualify lock on the count difference and the phase window
      TRACK: begin
        drift_next = moved ? 3'sd0 : 3'(drift_sum);
        if (moved || !phase_sync) begin
          qualify_next = '0;
        end else if (qualify == 8'(LOCK_CYCLES - 1)) begin
          lock_next = 1'b1;
          phase_low_next = '0;
          state_next = LOCKED;
        end else begin
          qualify_next = qualify + 8'd1;
        end
        if (timer == 16'd1 && state_next == TRACK) state_next = START;
      end

      // Watch for a slip or a run of phase errors
      LOCKED: begin
        drift_next = 3'(drift_sum);
        phase_low_next = phase_sync ? 3'd0 : phase_low + 3'd1;
        if (moved || (!phase_sync && phase_low == 3'(UNLOCK_CYCLES - 1))) begin
          lost_lock_set = 1'b1;
          state_next = START;
        end else if (standby_sync) begin
          lock_next = 1'b0;
          div_en_next = 1'b0;
          cp_en_next = 1'b0;
          state_next = STANDBY;
        end
      end

      // Release the divider and the pump on the edge that leaves standby
      STANDBY:
        if (!standby_sync) begin
          div_en_next = 1'b1;
          cp_en_next = 1'b1;
          drift_next = '0;
          qualify_next = '0;
          timer_next = 16'(LOCK_TIMEOUT_CYCLES);
          state_next = TRACK;
        end

      FAIL: ;

      default: state_next = START;
    endcase

    // Enter the start wait from a restart or a dead ring
    if (state_next == START && state != START) begin
      if (state == COUNT || state == GAIN_COUNT) retried_next = 1'b1;
      else retried_next = 1'b0;
      timer_next = 16'(START_CYCLES);
    end

    // Hold the calibration failure with the pump off
    if (state_next == FAIL && state != FAIL) begin
      calibration_fail_next = 1'b1;
      div_en_next = 1'b0;
      cp_en_next = 1'b0;
      psel_next = PRESET_MID;
    end

    // Apply enable, recalibration and DIVIDE writes
    if (write_control && !enable_written) begin
      state_next = OFF;
    end else if ((write_control && (recalibrate_written || state == OFF)) || (write_divide && enable)) begin
      state_next = START;
      retried_next = 1'b0;
      timer_next = 16'(START_CYCLES);
    end

    // Drive the start-up outputs on every entry to the start wait
    if (state_next == START && (state != START || write_control || write_divide)) begin
      band_next = TOP_CODE;
      reg_en_next = 1'b1;
      div_en_next = 1'b0;
      cp_en_next = 1'b0;
      preset_next = 1'b1;
      psel_next = PRESET_MID;
      lock_next = 1'b0;
      calibration_done_next = 1'b0;
      calibration_fail_next = 1'b0;
    end

    if (state_next == OFF) begin
      reg_en_next = 1'b0;
      div_en_next = 1'b0;
      cp_en_next = 1'b0;
      preset_next = 1'b0;
      lock_next = 1'b0;
      calibration_done_next = 1'b0;
    end
  end

  // Controller and output registers
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      trial <= TRIAL_SEARCH;
      timer <= 16'(START_CYCLES);
      trial_bit <= FIRST_TRIAL;
      search_code <= '0;
      window <= '0;
      low_count <= '0;
      low_valid <= 1'b0;
      high_count <= '0;
      gain_low <= '0;
      gain_second <= 1'b0;
      retried <= 1'b0;
      drift <= '0;
      qualify <= '0;
      phase_low <= '0;
      count_value <= '0;
      gain_value <= '0;
      calibration_done <= 1'b0;
      calibration_fail <= 1'b0;
      band <= TOP_CODE;
      icp <= 4'd7;
      reg_en <= 1'b1;
      div_en <= 1'b0;
      cp_en <= 1'b0;
      preset <= 1'b1;
      psel <= PRESET_MID;
      lock <= 1'b0;
    end else begin
      state <= state_next;
      trial <= trial_next;
      timer <= timer_next;
      trial_bit <= trial_bit_next;
      search_code <= search_code_next;
      window <= window_next;
      low_count <= low_count_next;
      low_valid <= low_valid_next;
      high_count <= high_count_next;
      gain_low <= gain_low_next;
      gain_second <= gain_second_next;
      retried <= retried_next;
      drift <= drift_next;
      qualify <= qualify_next;
      phase_low <= phase_low_next;
      count_value <= count_value_next;
      gain_value <= gain_value_next;
      calibration_done <= calibration_done_next;
      calibration_fail <= calibration_fail_next;
      band <= band_next;
      icp <= icp_next;
      reg_en <= reg_en_next;
      div_en <= div_en_next;
      cp_en <= cp_en_next;
      preset <= preset_next;
      psel <= psel_next;
      lock <= lock_next;
    end

  // Register block
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b1;
      band_override <= 1'b0;
      current_override <= 1'b0;
      div_p <= 3'd4;
      band_code <= 5'd16;
      current_code <= 4'd7;
      lost_lock <= 1'b0;
      bad_write <= 1'b0;
    end else begin
      if (write_control) begin
        enable <= reg_wdata[0];
        band_override <= reg_wdata[2];
        current_override <= reg_wdata[3];
      end
      if (write_divide) div_p <= 3'(reg_wdata - 8'd8);
      if (write_band) band_code <= reg_wdata[4:0];
      if (write_current) current_code <= reg_wdata[3:0];

      // Clear sticky flags on a one, but let a new event win
      if (lost_lock_set) lost_lock <= 1'b1;
      else if (write_status && reg_wdata[3]) lost_lock <= 1'b0;
      if (write_refused) bad_write <= 1'b1;
      else if (write_status && reg_wdata[4]) bad_write <= 1'b0;
    end

  // Register read
  always_comb
    case (reg_addr)
      3'd0: reg_rdata = {4'b0000, current_override, band_override, 1'b0, enable};
      3'd1: reg_rdata = 8'd8 + {5'b00000, div_p};
      3'd2: reg_rdata = {3'b000, band};
      3'd3: reg_rdata = {4'b0000, icp};
      3'd4: reg_rdata = {3'b000, bad_write, lost_lock, calibration_fail, calibration_done, lock};
      3'd5: reg_rdata = count_value;
      3'd6: reg_rdata = gain_value;
      default: reg_rdata = 8'd0;
    endcase

endmodule
