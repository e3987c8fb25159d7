// SAMPLE_EDGE is the ckvco rising edge, counted from the one that starts the
// cycle (0), at which p is read for that same cycle. The cycle ends after p
// edges, so SAMPLE_EDGE must stay below 14. A ratio written before that edge
// sets the current cycle, one written after it sets the next.
module divider_cosim #(
  parameter int SAMPLE_EDGE = 0
) (
  input  logic [5:0] div_in,
  output logic [1:0] div_out
);

  wire       ckvco = div_in[5];
  wire [4:0] p     = div_in[4:0];

  logic [4:0] phase;
  logic [4:0] ratio;
  logic       ckdiv;
  logic [2:0] prescale;

  initial begin
    phase    = 5'd0;
    ratio    = 5'd0;
    ckdiv    = 1'b0;
    prescale = 3'd0;
  end

  // until the first sample the cycle follows p directly
  wire [4:0] length     = (ratio == 5'd0) ? p : ratio;
  wire       terminal   = phase == length - 5'd1;
  wire [4:0] phase_next = terminal ? 5'd0 : phase + 5'd1;

  always @(posedge ckvco) begin
    phase    <= phase_next;
    prescale <= prescale + 3'd1;

    if (phase_next == 5'(SAMPLE_EDGE))
      ratio <= p;

    if (terminal)
      ckdiv <= 1'b1;
    else if (phase_next == length >> 1)
      ckdiv <= 1'b0;
  end

  assign div_out = {ckdiv, prescale[2]};

endmodule
