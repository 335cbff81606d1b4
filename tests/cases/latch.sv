module latch (
  input  logic en,
  input  logic d,
  output logic q
);
  always_comb if (en) q = d;
endmodule
