module trim_search #(
  parameter int SETTLE_CYCLES  = 32,
  parameter int MEASURE_CYCLES = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       early,
  output logic [5:0] trial,
  output logic       busy,
  output logic       done,
  output logic [5:0] result,
  output logic       saturated
);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} step_t;

  step_t      step;
  logic [5:0] mask;
  logic [5:0] code;
  logic       zero_check;
  logic [5:0] count;
  logic [5:0] early_count;

  // more EARLY than not: the recirculated edge is still late, so keep the bit
  logic       late;
  logic [5:0] kept;
  assign late = early_count > 6'(MEASURE_CYCLES / 2);
  assign kept = late ? trial : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      mask        <= '0;
      code        <= '0;
      zero_check  <= 1'b0;
      count       <= '0;
      early_count <= '0;
      trial       <= 6'd32;
      result      <= 6'd32;
      saturated   <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        step <= IDLE;
      end else begin
        case (step)
          IDLE: begin
            if (start) begin
              mask       <= 6'b100000;
              code       <= '0;
              trial      <= 6'd32;
              zero_check <= 1'b0;
              count      <= '0;
              step       <= SETTLE;
            end
          end

          SETTLE: begin
            count       <= count + 6'd1;
            early_count <= '0;
            if (count == 6'(SETTLE_CYCLES - 1)) begin
              count <= '0;
              step  <= MEASURE;
            end
          end

          MEASURE: begin
            early_count <= early_count + 6'(early);
            count       <= count + 6'd1;
            if (count == 6'(MEASURE_CYCLES - 1)) step <= DECIDE;
          end

          // code 0 is tried last only when every bit was cleared, to tell a
          // balance between codes 0 and 1 from a saturated trim
          DECIDE: begin
            count <= '0;
            if (zero_check) begin
              result    <= 6'd0;
              saturated <= !late;
              done      <= 1'b1;
              step      <= IDLE;
            end else if (mask != 6'b000001) begin
              code  <= kept;
              mask  <= mask >> 1;
              trial <= kept | (mask >> 1);
              step  <= SETTLE;
            end else if (kept == 6'd0) begin
              code       <= kept;
              trial      <= 6'd0;
              zero_check <= 1'b1;
              step       <= SETTLE;
            end else begin
              result    <= kept;
              saturated <= kept == 6'd63;
              done      <= 1'b1;
              step      <= IDLE;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

  assign busy = step != IDLE;

endmodule
