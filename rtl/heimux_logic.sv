module heimux_logic (
  input  logic       ckref,
  input  logic       rst_n,

  // from the analog macro
  input  logic [3:0] divph,
  input  logic       early,
  input  logic       outwin,
  input  logic       vclo,
  input  logic       vchi,

  // to the analog macro
  output logic [4:0] band,
  output logic [5:0] trim,
  output logic       wide,
  output logic       pump_en,
  output logic       preset,
  output logic       inj_en,
  output logic       align,
  output logic       bias_en,

  // register port
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata
);

  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] TRIM   = 3'd5;
  localparam logic [2:0] FAIL   = 3'd7;

  logic [3:0] divph_sync;
  logic       vclo_sync;
  logic       vchi_sync;
  logic [2:0] phase;
  logic       phase_valid;

  logic [1:0] mode;
  logic       restart;
  logic       band_override;
  logic [4:0] band_override_code;
  logic       trim_override;
  logic [5:0] trim_override_code;

  logic              band_start;
  logic [4:0]        band_center;
  logic [4:0]        band_trial;
  logic              band_busy;
  logic              band_done;
  logic [4:0]        band_result;
  logic signed [9:0] band_drift;

  logic       trim_start;
  logic       trim_abort;
  logic [5:0] trim_trial;
  logic       trim_busy;
  logic       trim_done;
  logic [5:0] trim_result;
  logic       trim_saturated;

  logic [2:0] state;
  logic [4:0] band_code;
  logic [4:0] good_band;
  logic [5:0] trim_code;
  logic       cal_fail;
  logic [1:0] rounds;
  logic [7:0] losses;

  // reset, asserted at once and released on CKREF
  // rst_n comes from the PHY without regard to CKREF, and a release that some flops see a cycle
  // later than others could start the sequencer in a state it never leaves
  logic reset_n;

  sync2 #(.WIDTH(1)) reset_sync2 (
    .clk   (ckref),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (reset_n)
  );

  // divider phase, asynchronous to CKREF
  sync2 #(.WIDTH(4)) divph_sync2 (
    .clk   (ckref),
    .rst_n (reset_n),
    .d     (divph),
    .q     (divph_sync)
  );

  // vcwin resolves slowly when VCTRL sits at a threshold, so its outputs are taken as asynchronous
  sync2 #(.WIDTH(2)) window_sync2 (
    .clk   (ckref),
    .rst_n (reset_n),
    .d     ({vchi, vclo}),
    .q     ({vchi_sync, vclo_sync})
  );

  johnson_phase decode (
    .code  (divph_sync),
    .phase (phase),
    .valid (phase_valid)
  );

  band_search band_search (
    .clk         (ckref),
    .rst_n       (reset_n),
    .start       (band_start),
    .abort       (restart || band_override),
    .center      (band_center),
    .phase       (phase),
    .phase_valid (phase_valid),
    .trial       (band_trial),
    .busy        (band_busy),
    .done        (band_done),
    .result      (band_result),
    .drift       (band_drift)
  );

  trim_search trim_search (
    .clk       (ckref),
    .rst_n     (reset_n),
    .start     (trim_start),
    .abort     (trim_abort),
    .early     (early),
    .trial     (trim_trial),
    .busy      (trim_busy),
    .done      (trim_done),
    .result    (trim_result),
    .saturated (trim_saturated)
  );

  sequencer sequencer (
    .clk                (ckref),
    .rst_n              (reset_n),
    .mode               (mode),
    .restart            (restart),
    .band_override      (band_override),
    .band_override_code (band_override_code),
    .trim_override      (trim_override),
    .trim_override_code (trim_override_code),
    .outwin             (outwin),
    .vclo               (vclo_sync),
    .vchi               (vchi_sync),
    .band_start         (band_start),
    .band_center        (band_center),
    .band_done          (band_done),
    .band_result        (band_result),
    .trim_start         (trim_start),
    .trim_abort         (trim_abort),
    .trim_done          (trim_done),
    .trim_result        (trim_result),
    .trim_saturated     (trim_saturated),
    .state              (state),
    .band_code          (band_code),
    .good_band          (good_band),
    .trim_code          (trim_code),
    .cal_fail           (cal_fail),
    .rounds             (rounds),
    .losses             (losses),
    .wide               (wide),
    .pump_en            (pump_en),
    .preset             (preset),
    .inj_en             (inj_en),
    .align              (align),
    .bias_en            (bias_en)
  );

  registers registers (
    .clk                (ckref),
    .rst_n              (reset_n),
    .addr               (addr),
    .wdata              (wdata),
    .we                 (we),
    .rdata              (rdata),
    .state              (state),
    .cal_fail           (cal_fail),
    .wide               (wide),
    .rounds             (rounds),
    .band               (band),
    .trim               (trim),
    .drift              (band_drift[7:0]),
    .losses             (losses),
    .mode               (mode),
    .restart            (restart),
    .band_override      (band_override),
    .band_override_code (band_override_code),
    .trim_override      (trim_override),
    .trim_override_code (trim_override_code)
  );

  // band and trim codes, registered like the other outputs
  always_ff @(posedge ckref or negedge reset_n) begin
    if (!reset_n) begin
      band <= 5'd16;
      trim <= 6'd32;
    end else begin
      if (band_override)                band <= band_override_code;
      else if (state == SEARCH)         band <= band_done ? band_result : band_trial;
      else if (state == FAIL)           band <= good_band;
      else                              band <= band_code;

      if (trim_override)                trim <= trim_override_code;
      else if (trim_busy)               trim <= trim_trial;
      else if (trim_done && !trim_saturated) trim <= trim_result;
      else                              trim <= trim_code;
    end
  end

endmodule
