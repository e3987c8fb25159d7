module pll_strap_load (
  input  logic ckref,
  input  logic ckfb,
  input  logic rst_n,
  output logic ref_fresh,
  output logic fb_fresh
);

  // Each domain reads its straps in place of its registers from reset until
  // the first clock edge after it. That is an asynchronous strap load built
  // from flops with a constant reset, which the stock flop mapping accepts.
  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n)
      ref_fresh <= 1'b1;
    else
      ref_fresh <= 1'b0;
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      fb_fresh <= 1'b1;
    else
      fb_fresh <= 1'b0;
  end

endmodule
