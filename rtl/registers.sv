module registers (
  input  logic       clk,
  input  logic       rst_n,

  // bus
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // status
  input  logic [2:0] state,
  input  logic       cal_fail,
  input  logic       wide,
  input  logic [1:0] rounds,
  input  logic [4:0] band,
  input  logic [5:0] trim,
  input  logic [7:0] drift,
  input  logic [7:0] losses,

  // control
  output logic [1:0] mode,
  output logic       restart,
  output logic       band_override,
  output logic [4:0] band_override_code,
  output logic       trim_override,
  output logic [5:0] trim_override_code
);

  localparam logic [2:0] STATUS   = 3'd0;
  localparam logic [2:0] BAND     = 3'd1;
  localparam logic [2:0] TRIM     = 3'd2;
  localparam logic [2:0] MODE     = 3'd3;
  localparam logic [2:0] BAND_OVR = 3'd4;
  localparam logic [2:0] TRIM_OVR = 3'd5;
  localparam logic [2:0] DRIFT    = 3'd6;
  localparam logic [2:0] LOSSES   = 3'd7;

  logic locked;
  assign locked = state == 3'd4 || state == 3'd5 || state == 3'd6;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode               <= 2'd0;
      restart            <= 1'b0;
      band_override      <= 1'b0;
      band_override_code <= 5'd16;
      trim_override      <= 1'b0;
      trim_override_code <= 6'd32;
    end else begin
      restart <= 1'b0;
      if (we) begin
        case (addr)
          MODE: begin
            mode    <= wdata[1:0];
            restart <= wdata[7];
          end
          BAND_OVR: begin
            band_override      <= wdata[7];
            band_override_code <= wdata[4:0];
          end
          TRIM_OVR: begin
            trim_override      <= wdata[7];
            trim_override_code <= wdata[5:0];
          end
          default: ;
        endcase
      end
    end
  end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        STATUS:   rdata <= {rounds, wide, cal_fail, locked, state};
        BAND:     rdata <= {3'b0, band};
        TRIM:     rdata <= {2'b0, trim};
        MODE:     rdata <= {6'b0, mode};
        BAND_OVR: rdata <= {band_override, 2'b0, band_override_code};
        TRIM_OVR: rdata <= {trim_override, 1'b0, trim_override_code};
        DRIFT:    rdata <= drift;
        LOSSES:   rdata <= losses;
        default:  rdata <= '0;
      endcase
    end
  end

endmodule
