module pll_lock_detect (
  input  logic ckfb,
  input  logic rst_n,
  input  logic fresh,

  input  logic track,
  input  logic mon_flag,
  input  logic lms_window,
  output logic lock,
  output logic lock_q
);

  localparam int LOCK_HITS   = 512;
  localparam int LOCK_MISSES = 4;

  typedef struct packed {
    logic [9:0] hits;
    logic [2:0] misses;
    logic       lock;
  } lock_regs_t;

  lock_regs_t q, d, now;

  // the straps load nothing here
  assign now = fresh ? '0 : q;

  // 512 window hits in a row, lost on 4 misses in a row
  always_comb begin
    d = now;
    if (!track || mon_flag) begin
      d.hits   = 10'd0;
      d.misses = 3'd0;
      d.lock   = 1'b0;
    end else if (lms_window) begin
      d.misses = 3'd0;
      if (now.hits != 10'(LOCK_HITS))
        d.hits = now.hits + 10'd1;
      if (now.hits == 10'(LOCK_HITS - 1))
        d.lock = 1'b1;
    end else begin
      d.hits = 10'd0;
      if (now.misses != 3'(LOCK_MISSES))
        d.misses = now.misses + 3'd1;
      if (now.misses == 3'(LOCK_MISSES - 1))
        d.lock = 1'b0;
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign lock   = now.lock;
  assign lock_q = q.lock;

endmodule
