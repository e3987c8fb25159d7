package pll_ctrl_pkg;

  typedef enum logic [2:0] {
    SEQ_IDLE    = 3'd0,
    SEQ_SETTLE  = 3'd1,
    SEQ_SEARCH  = 3'd2,
    SEQ_ACQUIRE = 3'd3,
    SEQ_TRACK   = 3'd4
  } seq_state_t;

  // round to nearest, so the fraction stays in [-1/2, 1/2)
  function automatic logic [4:0] integer_ratio(input logic [5:0] fcw_top);
    logic [5:0] rounded;
    rounded = {1'b0, fcw_top[5:1]} + {5'd0, fcw_top[0]};
    if (rounded < 6'd16)
      return 5'd16;
    else if (rounded > 6'd24)
      return 5'd24;
    else
      return rounded[4:0];
  endfunction

endpackage
