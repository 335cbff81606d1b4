module band_search #(
  parameter int SETTLE_CYCLES  = 4,
  parameter int MEASURE_CYCLES = 32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic [4:0]        center,
  input  logic [2:0]        phase,
  input  logic              phase_valid,
  output logic [4:0]        trial,
  output logic              busy,
  output logic              done,
  output logic [4:0]        result,
  output logic signed [9:0] drift
);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} step_t;

  step_t              step;
  logic [3:0]         stride;
  logic               extra_done;
  logic [31:0]        tried;
  logic [5:0]         count;
  logic [2:0]         last_phase;
  logic               have_last;
  logic signed [9:0]  sum;
  logic [9:0]         best_size;
  logic signed [3:0]  lowest;

  // drift of one reference cycle, wrapped to lowest..lowest+7 Johnson states
  logic [2:0]        advance;
  logic signed [4:0] states;
  logic signed [9:0] increment;
  assign advance   = phase - last_phase - lowest[2:0];
  assign states    = 5'(lowest) + 5'(advance);
  assign increment = 10'(states);

  // window of the next trial
  // The bands are monotonic, so a trial reached after a slow reading runs faster than the last one,
  // and its steps are at least the floor of the last mean step, which the 32-cycle sum gives to
  // within 1/32 state. After a fast reading they are at most the ceiling. The start is held at -8
  // or above, since no ring runs backwards, and at 7 or below to keep the sum in 10 bits.
  logic              fast;
  logic signed [4:0] mean_step;
  logic signed [5:0] window_start;
  logic signed [3:0] next_lowest;
  assign mean_step    = sum[9:5];
  assign window_start = fast ? 6'(mean_step) - 6'sd6 : 6'(mean_step) - 6'(sum[4:0] == 5'd0);
  assign next_lowest  = window_start < -6'sd8 ? 4'b1000
                      : window_start > 6'sd7  ? 4'b0111
                      : window_start[3:0];

  // this trial against the best so far, and the next trial band
  logic [9:0]  size;
  logic        better;
  logic [5:0]  up_band;
  logic [5:0]  down_band;
  logic [4:0]  next_band;
  logic [4:0]  neighbour;
  assign size      = sum[9] ? 10'(-sum) : 10'(sum);
  assign better    = size < best_size;
  assign fast      = sum > 0;
  assign up_band   = {1'b0, trial} + {2'b0, stride};
  assign down_band = {1'b0, trial} - {2'b0, stride};
  assign next_band = fast ? (up_band > 6'd31 ? 5'd31 : up_band[4:0])
                          : (down_band[5] ? 5'd0 : down_band[4:0]);
  assign neighbour = fast ? (trial == 5'd31 ? trial : trial + 5'd1)
                          : (trial == 5'd0 ? trial : trial - 5'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= IDLE;
      trial      <= 5'd16;
      stride     <= 4'd0;
      extra_done <= 1'b0;
      tried      <= '0;
      count      <= '0;
      last_phase <= '0;
      have_last  <= 1'b0;
      sum        <= '0;
      best_size  <= '1;
      lowest     <= -4'sd4;
      result     <= 5'd16;
      drift      <= '0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) step <= IDLE;
      else case (step)
        IDLE: begin
          if (start && !done) begin
            trial      <= center;
            stride     <= 4'd8;
            extra_done <= 1'b0;
            tried      <= '0;
            best_size  <= '1;
            lowest     <= -4'sd4;
            count      <= '0;
            step       <= SETTLE;
          end
        end

        SETTLE: begin
          count     <= count + 6'd1;
          have_last <= 1'b0;
          sum       <= '0;
          if (count == 6'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            step  <= MEASURE;
          end
        end

        // an illegal code is skipped, and the next legal one spans both cycles
        MEASURE: begin
          if (phase_valid) begin
            if (have_last) sum <= sum + increment;
            last_phase <= phase;
            have_last  <= 1'b1;
          end
          count <= count + 6'd1;
          if (count == 6'(MEASURE_CYCLES)) step <= DECIDE;
        end

        DECIDE: begin
          tried[trial] <= 1'b1;
          if (better) begin
            best_size <= size;
            result    <= trial;
            drift     <= sum;
          end
          count <= '0;
          lowest <= next_lowest;
          if (stride != 4'd0 && next_band != trial) begin
            trial  <= next_band;
            stride <= stride >> 1;
            step   <= SETTLE;
          end else if (!extra_done && neighbour != trial && !tried[neighbour]) begin
            trial      <= neighbour;
            extra_done <= 1'b1;
            step       <= SETTLE;
          end else begin
            done <= 1'b1;
            step <= IDLE;
          end
        end

        default: step <= IDLE;
      endcase
    end
  end

  assign busy = step != IDLE;

endmodule
