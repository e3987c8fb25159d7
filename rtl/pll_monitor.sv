module pll_monitor
  import pll_ctrl_pkg::*;
(
  input  logic        ckref,
  input  logic        rst_n,
  input  seq_state_t  seq,
  input  logic        restart,
  input  logic [11:0] ckpre_now,
  input  logic [24:0] fcw,
  output logic        mon_q,
  output logic [15:0] mon_sum
);

  localparam int SUBWINDOW_CYCLES = 512;

  logic [8:0]  sub_timer;
  logic [11:0] sub_start;
  logic [11:0] sub_counts [8];
  logic [3:0]  sub_filled;
  logic [11:0] sub_now;
  logic [15:0] sum_next;
  logic signed [29:0] mon_error;
  logic [29:0] mon_magnitude;
  logic [39:0] mon_error_scaled;
  logic [39:0] mon_limit;

  assign sub_now   = ckpre_now - sub_start;
  assign sum_next  = mon_sum + {4'd0, sub_now} - {4'd0, sub_counts[7]};
  // sum x 2^11 against the FCW in units of 2^-20, flagged above 0.3 %
  assign mon_error = $signed({3'd0, sum_next, 11'd0}) - $signed({5'd0, fcw});
  assign mon_magnitude = mon_error[29] ? 30'(-mon_error) : 30'(mon_error);
  assign mon_error_scaled = {10'd0, mon_magnitude} * 40'd1000;
  assign mon_limit = {15'd0, fcw} * 40'd3;

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      sub_timer  <= 9'd0;
      sub_start  <= 12'd0;
      mon_sum    <= 16'd0;
      sub_filled <= 4'd0;
      mon_q      <= 1'b0;
      for (int i = 0; i < 8; i++)
        sub_counts[i] <= 12'd0;
    end else if (seq != SEQ_TRACK || restart) begin
      sub_timer  <= 9'd0;
      sub_start  <= ckpre_now;
      mon_sum    <= 16'd0;
      sub_filled <= 4'd0;
      mon_q      <= 1'b0;
      for (int i = 0; i < 8; i++)
        sub_counts[i] <= 12'd0;
    end else begin
      sub_timer <= sub_timer + 9'd1;
      if (sub_timer == 9'(SUBWINDOW_CYCLES - 1)) begin
        sub_start     <= ckpre_now;
        sub_counts[0] <= sub_now;
        for (int i = 1; i < 8; i++)
          sub_counts[i] <= sub_counts[i - 1];
        mon_sum <= sum_next;
        if (sub_filled < 4'd8)
          sub_filled <= sub_filled + 4'd1;
        if (sub_filled >= 4'd7)
          mon_q <= mon_error_scaled > mon_limit;
      end
    end
  end

endmodule
