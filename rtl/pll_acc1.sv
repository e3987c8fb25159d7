module pll_acc1
  import pll_ctrl_pkg::*;
#(
  // RATIO_AHEAD sets how far the MMD ratio runs ahead of the DCDL code.
  // With 0, the ratio written at ckfb edge k-1 sets the divider cycle that ends
  // at edge k, so ratio and code leave ACC1 in the same step.
  // With 1, the MMD has already sampled its ratio for that cycle when edge k-1
  // writes, so the written ratio sets the cycle that ends at edge k+1. ACC1 then
  // runs one step ahead and its residue waits one register before it becomes
  // the code, which keeps every edge's ratio and code from the same step.
  parameter bit RATIO_AHEAD = 1'b1
) (
  input  logic              ckfb,
  input  logic              rst_n,
  input  logic              fresh,
  input  logic [5:0]        strap_fcw_top,
  input  logic [5:0]        strap_code,

  input  logic              run,
  input  logic [5:0]        fcw_top,
  input  logic signed [6:0] dsm_y,
  output logic [4:0]        ratio,
  output logic [5:0]        code
);

  typedef struct packed {
    logic [5:0] acc_r;
    logic [5:0] code_ahead;
    logic [5:0] code;
    logic [4:0] ratio;
  } acc_regs_t;

  acc_regs_t q, d, now, strap;

  always_comb begin
    strap            = '0;
    strap.acc_r      = strap_code;
    strap.code_ahead = strap_code;
    strap.code       = strap_code;
    strap.ratio      = integer_ratio(strap_fcw_top);
  end

  assign now = fresh ? strap : q;

  logic [7:0] acc_sum;
  logic [1:0] acc_carry;
  logic [5:0] acc_r_next;
  logic [4:0] n_ratio;

  assign acc_sum    = {2'b00, now.acc_r} + {dsm_y[6], dsm_y};
  assign acc_carry  = acc_sum[7:6];
  assign acc_r_next = acc_sum[5:0];
  assign n_ratio    = integer_ratio(fcw_top);

  always_comb begin
    d = now;
    if (run) begin
      d.acc_r      = acc_r_next;
      d.code_ahead = acc_r_next;
      d.code       = RATIO_AHEAD ? now.code_ahead : acc_r_next;
      d.ratio      = n_ratio + {{3{acc_carry[1]}}, acc_carry};
    end else begin
      d.ratio      = n_ratio;
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign ratio = now.ratio;
  assign code  = now.code;

endmodule
