`timescale 1ps / 1fs

module tb_divider_cosim;

  parameter int SAMPLE_EDGE = 0;

  localparam real VCO_PERIOD = 200.0;

  logic       ckvco = 1'b0;
  logic [4:0] p = 5'd20;
  logic [1:0] div_out;
  wire        ckdiv = div_out[1];
  wire        ckpre = div_out[0];

  divider_cosim #(.SAMPLE_EDGE(SAMPLE_EDGE)) dut (
    .div_in ({ckvco, p}),
    .div_out(div_out)
  );

  always #(VCO_PERIOD / 2.0) ckvco = ~ckvco;

  int checks = 0;
  int failures = 0;

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t: %s", $realtime, message);
    end
  endtask

  // edge bookkeeping: p as each ckvco edge sees it, and the edges where ckdiv rises
  int  edge_count = 0;
  int  p_seen [0:20000];
  int  starts [$];
  real rise_time [$];
  real fall_time [$];
  real pre_rise [$];
  real pre_fall [$];

  always @(posedge ckvco) begin
    edge_count++;
    p_seen[edge_count] = p;
  end

  always @(posedge ckdiv) begin
    starts.push_back(edge_count);
    rise_time.push_back($realtime);
  end
  always @(negedge ckdiv) if (rise_time.size() > 0) fall_time.push_back($realtime);
  always @(posedge ckpre) pre_rise.push_back($realtime);
  always @(negedge ckpre) if (pre_rise.size() > 0) pre_fall.push_back($realtime);

  // new ratio just after edge `change_edge` of every cycle
  int change_edge = -1;
  int written [0:2000];
  int seed = 7;
  always @(posedge ckvco) begin
    #1.0;
    if (starts.size() > 0 && edge_count - starts[$] == change_edge) begin
      written[starts.size() - 1] = 15 + int'($unsigned($random(seed)) % 11);
      p = 5'(written[starts.size() - 1]);
    end
  end

  task automatic check_cycles(input string name, input int first);
    int k, length, expected;
    for (k = first; k + 1 < starts.size(); k++) begin
      length = starts[k + 1] - starts[k];
      expected = p_seen[starts[k] + SAMPLE_EDGE];
      expect_true(length == expected,
                  $sformatf("%s: cycle %0d lasts %0d edges, p at edge %0d was %0d", name, k, length, SAMPLE_EDGE, expected));
    end
  endtask

  // a ratio written before the sample edge sets its own cycle, one written after sets the next
  task automatic check_written(input string name, input int first);
    int k, length, expected;
    for (k = first; k + 1 < starts.size(); k++) begin
      length = starts[k + 1] - starts[k];
      expected = (change_edge < SAMPLE_EDGE) ? written[k] : written[k - 1];
      expect_true(length == expected,
                  $sformatf("%s: cycle %0d lasts %0d edges, expected %0d", name, k, length, expected));
    end
  endtask

  initial begin
    int k, first;
    real period, high;

    // constant ratio: period, pulse width and prescaler
    repeat (20 * 12) @(posedge ckvco);
    for (k = 2; k + 1 < rise_time.size(); k++) begin
      period = rise_time[k + 1] - rise_time[k];
      expect_true(period > 20.0 * VCO_PERIOD - 0.5 && period < 20.0 * VCO_PERIOD + 0.5,
                  $sformatf("fixed: ckdiv period %0.1f ps", period));
    end
    for (k = 2; k < fall_time.size() && k < rise_time.size(); k++) begin
      high = fall_time[k] - rise_time[k];
      expect_true(high > 1000.0 - 0.5 && high < 10.0 * VCO_PERIOD + 0.5,
                  $sformatf("fixed: ckdiv high for %0.1f ps", high));
    end
    for (k = 0; k < rise_time.size(); k++)
      expect_true(rise_time[k] - VCO_PERIOD / 2.0 == VCO_PERIOD * $floor((rise_time[k] - VCO_PERIOD / 2.0) / VCO_PERIOD),
                  "fixed: ckdiv rises on a ckvco edge");
    for (k = 1; k + 1 < pre_rise.size(); k++) begin
      period = pre_rise[k + 1] - pre_rise[k];
      expect_true(period > 8.0 * VCO_PERIOD - 0.5 && period < 8.0 * VCO_PERIOD + 0.5,
                  $sformatf("ckpre period %0.1f ps", period));
      high = pre_fall[k] - pre_rise[k];
      expect_true(high > 4.0 * VCO_PERIOD - 0.5 && high < 4.0 * VCO_PERIOD + 0.5,
                  $sformatf("ckpre high for %0.1f ps", high));
    end
    check_cycles("fixed", 1);

    // ratio written at every point of the cycle, before and after the sample edge
    for (change_edge = 0; change_edge <= SAMPLE_EDGE + 2 && change_edge < 15; change_edge++) begin
      first = starts.size() + 2;
      repeat (25 * 40) @(posedge ckvco);
      check_cycles($sformatf("written after edge %0d", change_edge), first);
      check_written($sformatf("written after edge %0d", change_edge), first);
    end

    $display("tb_divider_cosim SAMPLE_EDGE=%0d: %0d checks, %0d failures", SAMPLE_EDGE, checks, failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
