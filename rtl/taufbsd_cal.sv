`timescale 1ns / 1ps

// Start-up calibration of the modulator. A rise of cal_en, once it has been
// high for four synchronized cycles, measures the integrator RC four times
// against the clock and picks the bank code, then shorts the input and runs a
// 6-bit successive approximation on the offset-binary trim code, keeping each
// trial bit while at most half the output bits (plus a small margin) are ones.
// A fall of cal_en aborts and restores the previous results, and reset wins
// over everything.

module taufbsd_cal #(
    parameter int COUNT_LEN       = 8192,
    parameter int THRESHOLD_EXTRA = 2,
    parameter int RC_THRESHOLD_0  = 305,
    parameter int RC_THRESHOLD_1  = 283,
    parameter int RC_THRESHOLD_2  = 263,
    parameter int RC_THRESHOLD_3  = 246,
    parameter int RC_THRESHOLD_4  = 231,
    parameter int RC_THRESHOLD_5  = 218,
    parameter int RC_THRESHOLD_6  = 206
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       cal_en,
    input  logic       dout,
    input  logic       rcm_trip,
    output logic [5:0] trim,
    output logic [5:0] trim_code,
    output logic [2:0] rc,
    output logic       calsh,
    output logic       intrst,
    output logic       rcm_run,
    output logic       rcm_dir,
    output logic       cal_done
);

  localparam int START_CYCLES   = 4;
  localparam int RESET_CYCLES   = 16;
  localparam int SETTLE_CYCLES  = 112;
  localparam int RELEASE_CYCLES = 16;
  localparam int ONES_LIMIT     = COUNT_LEN / 2 + THRESHOLD_EXTRA;

  localparam int TIMER_MAX   = (COUNT_LEN > SETTLE_CYCLES) ? COUNT_LEN : SETTLE_CYCLES;
  localparam int TIMER_WIDTH = $clog2(TIMER_MAX);
  localparam int ONES_WIDTH  = $clog2(COUNT_LEN + 1);

  localparam logic [5:0] CODE_MIDDLE = 6'b100000;
  localparam logic [2:0] RC_DEFAULT  = 3'd3;

  localparam logic [2:0] IDLE        = 3'd0;
  localparam logic [2:0] RC_RESET    = 3'd1;
  localparam logic [2:0] RC_MEASURE  = 3'd2;
  localparam logic [2:0] SHORT       = 3'd3;
  localparam logic [2:0] TRIAL_RESET = 3'd4;
  localparam logic [2:0] SETTLE      = 3'd5;
  localparam logic [2:0] COUNT       = 3'd6;
  localparam logic [2:0] RELEASE     = 3'd7;

  // Reset: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic       core_reset;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) reset_sync <= 2'b11;
    else reset_sync <= {reset_sync[0], 1'b0};
  end

  assign core_reset = reset_sync[1];

  // cal_en synchronizer and start qualification
  logic [1:0] enable_sync;
  logic       enable;
  logic [1:0] high_count;
  logic       armed;
  logic       start;

  always_ff @(posedge clk or posedge core_reset) begin
    if (core_reset) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], cal_en};
  end

  assign enable = enable_sync[1];
  assign start  = enable && armed && (high_count == 2'(START_CYCLES - 1));

  // Sequencer state
  logic [2:0]             state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [ONES_WIDTH-1:0]  ones;
  logic [7:0]             rc_count;
  logic [9:0]             rc_sum;
  logic [1:0]             measurement;
  logic [2:0]             bit_index;
  logic [5:0]             code;
  logic [5:0]             saved_code;
  logic                   saved_done;

  // Search decision
  logic [ONES_WIDTH-1:0] ones_next;
  logic [5:0]            trial_bit;
  logic [5:0]            code_decided;

  assign ones_next    = ones + ONES_WIDTH'(dout);
  assign trial_bit    = 6'b000001 << bit_index;
  assign code_decided = (ones_next > ONES_WIDTH'(ONES_LIMIT)) ? (code & ~trial_bit) : code;

  // RC table
  logic [9:0] rc_total;
  logic [2:0] rc_chosen;

  assign rc_total = rc_sum + 10'(rc_count);

  always_comb begin
    if (rc_total >= 10'(RC_THRESHOLD_0)) rc_chosen = 3'd0;
    else if (rc_total >= 10'(RC_THRESHOLD_1)) rc_chosen = 3'd1;
    else if (rc_total >= 10'(RC_THRESHOLD_2)) rc_chosen = 3'd2;
    else if (rc_total >= 10'(RC_THRESHOLD_3)) rc_chosen = 3'd3;
    else if (rc_total >= 10'(RC_THRESHOLD_4)) rc_chosen = 3'd4;
    else if (rc_total >= 10'(RC_THRESHOLD_5)) rc_chosen = 3'd5;
    else if (rc_total >= 10'(RC_THRESHOLD_6)) rc_chosen = 3'd6;
    else rc_chosen = 3'd7;
  end

  always_ff @(posedge clk or posedge core_reset) begin
    if (core_reset) begin
      high_count  <= '0;
      armed       <= 1'b1;
      state       <= IDLE;
      timer       <= '0;
      ones        <= '0;
      rc_count    <= '0;
      rc_sum      <= '0;
      measurement <= '0;
      bit_index   <= '0;
      code        <= CODE_MIDDLE;
      saved_code  <= CODE_MIDDLE;
      saved_done  <= 1'b0;
      rc          <= RC_DEFAULT;
      calsh       <= 1'b0;
      intrst      <= 1'b1;
      rcm_run     <= 1'b0;
      rcm_dir     <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      // Each rise of cal_en arms exactly one start
      if (!enable) begin
        high_count <= '0;
        armed      <= 1'b1;
      end else if (high_count != 2'(START_CYCLES - 1)) begin
        high_count <= high_count + 2'd1;
      end

      if (state != IDLE && !enable) begin
        // Abort. rc needs no restore because it is written only when the RC tune completes.
        state    <= IDLE;
        code     <= saved_code;
        cal_done <= saved_done;
        calsh    <= 1'b0;
        intrst   <= 1'b0;
        rcm_run  <= 1'b0;
        rcm_dir  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            intrst <= 1'b0;
            if (start) begin
              armed       <= 1'b0;
              saved_code  <= code;
              saved_done  <= cal_done;
              cal_done    <= 1'b0;
              measurement <= '0;
              rc_sum      <= '0;
              rcm_dir     <= 1'b0;
              timer       <= TIMER_WIDTH'(RESET_CYCLES - 1);
              state       <= RC_RESET;
            end
          end

          RC_RESET: begin
            if (timer == '0) begin
              rcm_run  <= 1'b1;
              rc_count <= '0;
              state    <= RC_MEASURE;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // Count the edges that still see no trip, up to 255
          RC_MEASURE: begin
            if (rcm_trip || rc_count == 8'd255) begin
              rcm_run <= 1'b0;
              rc_sum  <= rc_total;
              if (measurement == 2'd3) begin
                rc      <= rc_chosen;
                rcm_dir <= 1'b0;
                code    <= CODE_MIDDLE;
                calsh   <= 1'b1;
                intrst  <= 1'b1;
                timer   <= TIMER_WIDTH'(RESET_CYCLES - 1);
                state   <= SHORT;
              end else begin
                measurement <= measurement + 2'd1;
                rcm_dir     <= ~rcm_dir;
                timer       <= TIMER_WIDTH'(RESET_CYCLES - 1);
                state       <= RC_RESET;
              end
            end else begin
              rc_count <= rc_count + 8'd1;
            end
          end

          SHORT: begin
            if (timer == '0) begin
              bit_index <= 3'd5;
              timer     <= TIMER_WIDTH'(RESET_CYCLES - 1);
              state     <= TRIAL_RESET;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          TRIAL_RESET: begin
            if (timer == '0) begin
              intrst <= 1'b0;
              timer  <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
              state  <= SETTLE;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          SETTLE: begin
            if (timer == '0) begin
              ones  <= '0;
              timer <= TIMER_WIDTH'(COUNT_LEN - 1);
              state <= COUNT;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          COUNT: begin
            if (timer == '0) begin
              if (bit_index == 3'd0) begin
                code  <= code_decided;
                calsh <= 1'b0;
                timer <= TIMER_WIDTH'(RELEASE_CYCLES - 1);
                state <= RELEASE;
              end else begin
                code      <= code_decided | (trial_bit >> 1);
                bit_index <= bit_index - 3'd1;
                intrst    <= 1'b1;
                timer     <= TIMER_WIDTH'(RESET_CYCLES - 1);
                state     <= TRIAL_RESET;
              end
            end else begin
              ones  <= ones_next;
              timer <= timer - 1'b1;
            end
          end

          RELEASE: begin
            if (timer == '0) begin
              cal_done <= 1'b1;
              state    <= IDLE;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign trim      = code;
  assign trim_code = {~code[5], code[4:0]};

endmodule
