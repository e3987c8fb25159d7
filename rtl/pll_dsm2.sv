module pll_dsm2 (
  input  logic              ckfb,
  input  logic              rst_n,
  input  logic              fresh,
  input  logic [13:0]       strap_dsm1,
  input  logic [13:0]       strap_dsm2,

  input  logic              run,
  input  logic              dither_en,
  input  logic [19:0]       fraction,
  output logic signed [6:0] dsm_y
);

  localparam logic [22:0] DITHER_SEED = 23'h2b5c91;

  typedef struct packed {
    logic [13:0] dsm_e1;
    logic [13:0] dsm_e2;
  } dsm_regs_t;

  dsm_regs_t q, d, now, strap;

  always_comb begin
    strap        = '0;
    strap.dsm_e1 = strap_dsm1;
    strap.dsm_e2 = strap_dsm2;
  end

  assign now = fresh ? strap : q;

  logic [22:0] dither_lfsr;
  logic        dither_bit;
  logic [20:0] dsm_x;
  logic [20:0] dsm_v;
  logic [13:0] dsm_e;

  // second-order error feedback
  assign dither_bit = dither_en & dither_lfsr[0];
  assign dsm_x = {fraction[19], fraction} + {20'd0, dither_bit};
  assign dsm_v = dsm_x + {6'd0, now.dsm_e1, 1'b0} - {7'd0, now.dsm_e2};

  // truncation to 1/64 is a floor, the dropped bits are the fed-back error
  assign dsm_y = dsm_v[20:14];
  assign dsm_e = dsm_v[13:0];

  always_comb begin
    d = now;
    if (run) begin
      d.dsm_e1 = dsm_e;
      d.dsm_e2 = now.dsm_e1;
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      q           <= '0;
      dither_lfsr <= DITHER_SEED;
    end else begin
      q <= d;
      if (run)
        dither_lfsr <= {dither_lfsr[21:0], dither_lfsr[22] ^ dither_lfsr[17]};
    end
  end

endmodule
