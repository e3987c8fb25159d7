module pll_band_search
  import pll_ctrl_pkg::*;
(
  input  logic        ckref,
  input  logic        rst_n,
  input  logic        fresh,
  input  logic [2:0]  strap_band,
  input  logic [1:0]  strap_range,

  input  logic [24:0] fcw,
  input  logic [11:0] ckpre_now,
  input  logic [9:0]  count,
  input  logic        search_start,
  input  logic        search_run,
  output logic        search_restart,
  output logic        search_done,

  output logic [2:0]  band,
  output logic [1:0]  range,
  output logic [11:0] search_count
);

  // A band change reaches the ring through the band buffers within a few
  // ns, but a count taken at once would still hold up to 4 cycles of the old
  // band in the synchroniser and snapshot pipeline. 8 cycles cover both.
  localparam int BAND_SETTLE_CYCLES = 8;
  localparam int BAND_COUNT_CYCLES  = 128;

  typedef struct packed {
    logic        counting;
    logic [1:0]  step;
    logic [2:0]  trial;
    logic [2:0]  lower;
    logic        lower_known;
    logic [11:0] lower_count;
    logic [11:0] upper_count;
    logic [11:0] count_start;
    logic [11:0] search_count;
    logic [2:0]  band;
    logic [1:0]  range;
  } search_regs_t;

  // dcdl range from N and band
  // Taken from the delay-line and band tables of tt, ss and ff, so that the
  // line spans 4 ns / FCW at every corner for FCW within half a unit of N.
  // The tt line is the longest of the three, and tt keeps band 2 at N = 17
  // and 18 and band 5 at N = 22 and 23, where it takes a shorter range than
  // the slow and fast parts on either side.
  function automatic logic [1:0] range_for(input logic [4:0] n, input logic [2:0] band_kept);
    case (n)
      5'd16:        return 2'd2;
      5'd17:        return band_kept == 3'd2 ? 2'd1 : 2'd2;
      5'd18:        return band_kept == 3'd2 || band_kept == 3'd3 ? 2'd1 : 2'd2;
      5'd19, 5'd20,
      5'd21:        return 2'd1;
      5'd22:        return band_kept == 3'd5 ? 2'd0 : 2'd1;
      5'd23:        return band_kept == 3'd5 || band_kept == 3'd7 ? 2'd0 : 2'd1;
      default:      return 2'd0;
    endcase
  endfunction

  function automatic search_regs_t search_end(input search_regs_t regs, input logic [2:0] band_value,
                                              input logic [4:0] n);
    search_regs_t next;
    next       = regs;
    next.step  = 2'd0;
    next.band  = band_value;
    next.range = range_for(n, band_value);
    return next;
  endfunction

  search_regs_t q, d, now, strap;

  always_comb begin
    strap       = '0;
    strap.band  = strap_band;
    strap.range = strap_range;
  end

  assign now = fresh ? strap : q;

  // counts against FCW x 16 in units of 2^-20
  logic [11:0] measured;
  logic [4:0]  search_n;
  logic        trial_slow;
  logic [2:0]  trial_mask;
  logic [2:0]  trial_kept;
  logic [11:0] lower_count;
  logic [11:0] upper_count;
  logic signed [28:0] lower_gap;
  logic signed [28:0] upper_gap;
  logic [2:0]  band_kept;

  assign measured    = ckpre_now - now.count_start;
  assign search_n    = integer_ratio(fcw[24:19]);
  assign trial_slow  = {measured, 16'd0} <= {3'd0, fcw};
  assign trial_mask  = 3'b100 >> now.step;
  assign trial_kept  = trial_slow ? now.trial : now.trial & ~trial_mask;

  // the fourth count measured band 0 when every step went high, else b + 1
  assign lower_count = now.trial == now.lower ? measured : now.lower_count;
  assign upper_count = now.trial == now.lower ? now.upper_count : measured;
  assign lower_gap   = $signed({4'd0, fcw}) - $signed({1'b0, lower_count, 16'd0});
  assign upper_gap   = $signed({1'b0, upper_count, 16'd0}) - $signed({4'd0, fcw});
  assign band_kept   = upper_gap < lower_gap ? now.lower + 3'd1 : now.lower;

  // the sequencer's count restarts at the end of each settle and count
  assign search_restart = now.counting ? count == 10'(BAND_COUNT_CYCLES - 1)
                                       : count == 10'(BAND_SETTLE_CYCLES - 1);
  assign search_done    = now.counting && count == 10'(BAND_COUNT_CYCLES - 1) &&
                          (now.step == 2'd3 || (now.step == 2'd2 && trial_kept == 3'd7));

  always_comb begin
    d = now;

    if (search_start) begin
      d.counting    = 1'b0;
      d.step        = 2'd0;
      d.trial       = 3'b100;
      d.band        = 3'b100;
      d.lower       = 3'd0;
      d.lower_known = 1'b0;
    end else if (search_run) begin
      // three binary steps, then the fourth count and the choice
      if (!now.counting) begin
        if (count == 10'(BAND_SETTLE_CYCLES - 1)) begin
          d.counting    = 1'b1;
          d.count_start = ckpre_now;
        end
      end else if (count == 10'(BAND_COUNT_CYCLES - 1)) begin
        d.search_count = measured;
        d.counting     = 1'b0;
        if (now.step == 2'd3) begin
          d = search_end(d, band_kept, search_n);
        end else begin
          if (trial_slow) begin
            d.lower       = now.trial;
            d.lower_known = 1'b1;
            d.lower_count = measured;
          end else begin
            d.upper_count = measured;
          end
          d.step = now.step + 2'd1;
          if (now.step != 2'd2)
            d.trial = trial_kept | (trial_mask >> 1);
          else if (!d.lower_known)
            d.trial = 3'd0;
          else
            d.trial = trial_kept + 3'd1;
          d.band = d.trial;
          if (now.step == 2'd2 && trial_kept == 3'd7)
            d = search_end(d, 3'd7, search_n);
        end
      end
    end
  end

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  // The range crosses into ckfb unsynchronised. It is a flop that holds from
  // search_done on, and the gain loop loads it only until the acquire sync rises.
  assign band         = now.band;
  assign range        = q.range;
  assign search_count = now.search_count;

endmodule
