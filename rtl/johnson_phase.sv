module johnson_phase (
  input  logic [3:0] code,
  output logic [2:0] phase,
  output logic       valid
);

  always_comb begin
    valid = 1'b1;
    case (code)
      4'b0000: phase = 3'd0;
      4'b0001: phase = 3'd1;
      4'b0011: phase = 3'd2;
      4'b0111: phase = 3'd3;
      4'b1111: phase = 3'd4;
      4'b1110: phase = 3'd5;
      4'b1100: phase = 3'd6;
      4'b1000: phase = 3'd7;
      default: begin
        phase = 3'd0;
        valid = 1'b0;
      end
    endcase
  end

endmodule
