module pll_sync_ref (
  input  logic        ckref,
  input  logic        ckfb,
  input  logic        ckpre,
  input  logic        rst_n,

  input  logic        fb_ack,
  input  logic        lock_q,
  input  logic        converged_q,
  input  logic [1:0]  view_range,
  input  logic [5:0]  view_gain,
  input  logic [5:0]  view_skew,
  input  logic        view_cal_fail,

  output logic [11:0] ckpre_now,
  output logic        ack,
  output logic        lock,
  output logic        converged,
  output logic        view_load,
  output logic [14:0] view_word
);

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] value;
    value[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  // ckpre counter, gray coded for the crossing into ckref
  logic [11:0] pre_count;
  logic [11:0] pre_gray;
  logic [11:0] pre_next;

  assign pre_next = pre_count + 12'd1;

  always_ff @(posedge ckpre or negedge rst_n) begin
    if (!rst_n) begin
      pre_count <= 12'd0;
      pre_gray  <= 12'd0;
    end else begin
      pre_count <= pre_next;
      pre_gray  <= pre_next ^ (pre_next >> 1);
    end
  end

  // calibration view for the register port, posted every 16 edges so that
  // it holds still while ckref copies it
  logic [3:0] view_count;
  logic       view_toggle;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      view_count  <= 4'd0;
      view_toggle <= 1'b0;
      view_word   <= 15'd0;
    end else begin
      view_count <= view_count + 4'd1;
      if (view_count == 4'd0) begin
        view_word   <= {view_range, view_gain, view_skew, view_cal_fail};
        view_toggle <= ~view_toggle;
      end
    end
  end

  // crossings into ckref
  logic [11:0] pre_sync1, pre_sync2;
  logic [1:0]  ack_sync;
  logic [1:0]  lock_sync;
  logic [1:0]  converged_sync;
  logic [1:0]  view_sync;
  logic        view_seen;

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      pre_sync1 <= 12'd0;
      pre_sync2 <= 12'd0;
      ckpre_now <= 12'd0;
      ack_sync  <= 2'b00;
      lock_sync <= 2'b00;
      converged_sync <= 2'b00;
      view_sync <= 2'b00;
      view_seen <= 1'b0;
    end else begin
      pre_sync1 <= pre_gray;
      pre_sync2 <= pre_sync1;
      ckpre_now <= gray_to_binary(pre_sync2);
      ack_sync  <= {ack_sync[0], fb_ack};
      lock_sync <= {lock_sync[0], lock_q};
      converged_sync <= {converged_sync[0], converged_q};
      view_sync <= {view_sync[0], view_toggle};
      view_seen <= view_sync[1];
    end
  end

  assign ack       = ack_sync[1];
  assign lock      = lock_sync[1];
  assign converged = converged_sync[1];
  assign view_load = view_sync[1] != view_seen;

endmodule
