`timescale 1ns/1ps

module sequencer_tb;

  localparam int N_B = 2;
  localparam int N_V = 6;
  localparam int SYNC = 1;
  localparam int HOLD_EDGES   = SYNC;
  localparam int BYPASS_EDGES = SYNC + N_B;
  localparam int VALID_EDGES  = SYNC + N_V;

  localparam realtime T           = 2000.0;
  localparam realtime T_H         = 15.0;
  localparam realtime T_GAP       = 5.0;
  localparam realtime T_FALL      = 3.0;
  localparam realtime T_RAIL_UP   = 150.0;
  localparam realtime T_RAIL_DOWN = 2000.0;
  localparam realtime T_GATE      = 0.1;
  // clk rise to seq_clk rise, and pd fall to rst_n rise from a collapsed rail
  localparam realtime T_SEQ_RISE  = T_H + T_GAP + 4 * T_GATE;
  localparam realtime T_RST       = T_RAIL_UP + 2 * T_GATE;
  // an output moves this soon after its seq_clk edge
  localparam realtime T_MOVE      = 2.0;
  // reset delay, the whole count and ten more periods
  localparam realtime T_WATCH     = T_RAIL_UP + (VALID_EDGES + 12) * T;

  logic pd = 1'b1;
  logic clk, h, seq_clk, seq_rst_n, rail_up;
  logic seq_cds_hold, seq_lpf_bypass, seq_valid;
  logic cds_hold, lpf_bypass, valid;

  analog_side #(
    .T_CLK(T), .T_H(T_H), .T_GAP(T_GAP), .T_FALL(T_FALL), .T_RAIL_UP(T_RAIL_UP),
    .T_RAIL_DOWN(T_RAIL_DOWN), .T_GATE(T_GATE)
  ) analog (
    .pd(pd), .clk(clk), .h(h), .seq_clk(seq_clk), .seq_rst_n(seq_rst_n), .rail_up(rail_up),
    .seq_cds_hold(seq_cds_hold), .seq_lpf_bypass(seq_lpf_bypass), .seq_valid(seq_valid),
    .cds_hold(cds_hold), .lpf_bypass(lpf_bypass), .valid(valid)
  );

  // default parameters, as synthesised
  sequencer dut (
    .clk(seq_clk), .rst_n(seq_rst_n),
    .cds_hold(seq_cds_hold), .lpf_bypass(seq_lpf_bypass), .valid(seq_valid)
  );

  // failures

  int failures = 0;
  string case_name = "power-on";

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.3f ns [%s] %s", $realtime, case_name, message);
  endfunction

  // checks at every moment

  realtime t_pd_change = 0.0;
  realtime t_seq_rise = -1.0e9;
  realtime t_seq_fall = -1.0e9;
  realtime t_clk_fall = -1.0e9;
  realtime t_clk_rise = -1.0e9;

  always @(pd) t_pd_change = $realtime;
  always @(posedge seq_clk) t_seq_rise = $realtime;
  always @(negedge seq_clk) t_seq_fall = $realtime;
  always @(negedge clk) t_clk_fall = $realtime;
  always @(posedge clk) t_clk_rise = $realtime;

  function automatic bit pd_recent();
    return pd !== 1'b0 || $realtime - t_pd_change < 10.0;
  endfunction

  function automatic void check_pd_levels(string when);
    if (cds_hold !== 1'b1 || lpf_bypass !== 1'b1 || valid !== 1'b0)
      fail($sformatf("%s: cds_hold %b, lpf_bypass %b, valid %b, against the power-down levels 1 1 0",
                     when, cds_hold, lpf_bypass, valid));
  endfunction

  // power-down levels
  always @(posedge pd) begin
    #(1.0);
    if (pd === 1'b1) begin
      if (valid !== 1'b0) fail("valid still high 1 ns after pd rose");
      check_pd_levels("1 ns after pd rose");
    end
  end

  always @(posedge clk)
    if (pd === 1'b1 && $realtime - t_pd_change > 1.0) check_pd_levels("at a clk rise in power-down");

  // no unknown level
  always @(cds_hold or lpf_bypass or valid or seq_rst_n)
    if ($realtime > 1.0 && (^{cds_hold, lpf_bypass, valid, seq_rst_n}) === 1'bx)
      fail($sformatf("unknown level: cds_hold %b, lpf_bypass %b, valid %b, rst_n %b",
                     cds_hold, lpf_bypass, valid, seq_rst_n));

  logic hold_q, bypass_q, valid_q;

  // moves only on seq_clk edges, never in h
  always @(cds_hold or lpf_bypass or valid) begin
    if ($realtime > 1.0 && pd_recent()) begin
      if (pd === 1'b1 && $realtime - t_pd_change > 1.0)
        check_pd_levels("an output moved in power-down");
    end else if ($realtime > 1.0) begin
      if (h === 1'b1)
        fail($sformatf("an output moved during the hold pulse: cds_hold %b, lpf_bypass %b, valid %b",
                       cds_hold, lpf_bypass, valid));
      if (cds_hold != hold_q || lpf_bypass != bypass_q) begin
        if ($realtime - t_seq_rise > T_MOVE)
          fail($sformatf("cds_hold or lpf_bypass moved %0.3f ns after the last rise of seq_clk",
                         $realtime - t_seq_rise));
      end
      if (valid != valid_q) begin
        if ($realtime - t_seq_fall > T_MOVE)
          fail($sformatf("valid moved %0.3f ns after the last fall of seq_clk",
                         $realtime - t_seq_fall));
        if (clk !== 1'b0) fail("valid moved while clk is high");
      end
    end
    hold_q   = cds_hold;
    bypass_q = lpf_bypass;
    valid_q  = valid;
  end

  // reset release on a live rail
  always @(posedge seq_rst_n)
    if (rail_up !== 1'b1) fail("rst_n released before vdd_dig is up");

  // events of one sequence

  bit recording = 1'b0;
  realtime t_release, release_phase;
  realtime rst_rises[$], rst_falls[$], seq_rises[$], seq_falls[$], clk_rises[$];
  realtime hold_rises[$], hold_falls[$], bypass_rises[$], bypass_falls[$];
  realtime valid_rises[$], valid_falls[$];

  always @(posedge seq_rst_n)  if (recording) rst_rises.push_back($realtime);
  always @(negedge seq_rst_n)  if (recording) rst_falls.push_back($realtime);
  always @(posedge seq_clk)    if (recording) seq_rises.push_back($realtime);
  always @(negedge seq_clk)    if (recording) seq_falls.push_back($realtime);
  always @(posedge clk)        if (recording) clk_rises.push_back($realtime);
  always @(posedge cds_hold)   if (recording) hold_rises.push_back($realtime);
  always @(negedge cds_hold)   if (recording) hold_falls.push_back($realtime);
  always @(posedge lpf_bypass) if (recording) bypass_rises.push_back($realtime);
  always @(negedge lpf_bypass) if (recording) bypass_falls.push_back($realtime);
  always @(posedge valid) begin
    if (recording) valid_rises.push_back($realtime);
    if ($realtime - t_clk_fall > T_FALL + 4 * T_GATE + T_MOVE)
      fail($sformatf("valid rose %0.3f ns after the last clk fall, not on it", $realtime - t_clk_fall));
    if (h !== 1'b0) fail("valid rose during the hold pulse");
    if (clk !== 1'b0) fail("valid rose while clk is high");
    if (cds_hold !== 1'b0 || lpf_bypass !== 1'b0) fail("valid rose before cds_hold and lpf_bypass fell");
  end
  always @(negedge valid) if (recording) valid_falls.push_back($realtime);

  // edge lists by name, because Icarus takes no queue as a function argument
  typedef enum {SEQ_RISES, SEQ_FALLS, CLK_RISES} edge_list_t;

  function automatic realtime edge_at(edge_list_t which, int i);
    case (which)
      SEQ_RISES: return seq_rises[i];
      SEQ_FALLS: return seq_falls[i];
      default:   return clk_rises[i];
    endcase
  endfunction

  function automatic int edge_total(edge_list_t which);
    case (which)
      SEQ_RISES: return seq_rises.size();
      SEQ_FALLS: return seq_falls.size();
      default:   return clk_rises.size();
    endcase
  endfunction

  // edges in (from, upto]
  function automatic int edges_in(edge_list_t which, realtime from, realtime upto);
    int n = 0;
    for (int i = 0; i < edge_total(which); i++)
      if (edge_at(which, i) > from && edge_at(which, i) <= upto) n++;
    return n;
  endfunction

  // last edge at or before t
  function automatic realtime last_before(edge_list_t which, realtime t);
    realtime last = -1.0e9;
    for (int i = 0; i < edge_total(which); i++)
      if (edge_at(which, i) <= t) last = edge_at(which, i);
    return last;
  endfunction

  // a release in the same time step as an edge may resolve either way, as in silicon
  function automatic bit count_ok(realtime t_rst, int got, int expected);
    bit tied = 1'b0;
    foreach (seq_rises[i]) if (seq_rises[i] == t_rst) tied = 1'b1;
    return got == expected || (tied && got == expected - 1);
  endfunction

  task automatic release_and_check(string name, realtime watch = T_WATCH);
    realtime t_rst, t_hold, t_bypass, t_valid, t_fall;
    int n_hold, n_bypass, n_valid, n_falls, clk_hold, clk_bypass;
    case_name = name;
    rst_rises.delete(); rst_falls.delete(); seq_rises.delete(); seq_falls.delete();
    clk_rises.delete(); hold_rises.delete(); hold_falls.delete(); bypass_rises.delete();
    bypass_falls.delete(); valid_rises.delete(); valid_falls.delete();
    recording = 1'b1;
    pd = 1'b0;
    t_release = $realtime;
    release_phase = $realtime - t_clk_rise;
    #(watch);
    recording = 1'b0;

    // one move of each line
    if (rst_rises.size() != 1 || rst_falls.size() != 0)
      fail($sformatf("rst_n rose %0d and fell %0d times, against once and never",
                     rst_rises.size(), rst_falls.size()));
    if (hold_falls.size() != 1 || hold_rises.size() != 0)
      fail($sformatf("cds_hold fell %0d and rose %0d times, against once and never",
                     hold_falls.size(), hold_rises.size()));
    if (bypass_falls.size() != 1 || bypass_rises.size() != 0)
      fail($sformatf("lpf_bypass fell %0d and rose %0d times, against once and never",
                     bypass_falls.size(), bypass_rises.size()));
    if (valid_rises.size() != 1 || valid_falls.size() != 0)
      fail($sformatf("valid rose %0d and fell %0d times, against once and never",
                     valid_rises.size(), valid_falls.size()));
    if (rst_rises.size() == 0 || hold_falls.size() == 0 || bypass_falls.size() == 0 ||
        valid_rises.size() == 0) begin
      fail("the sequence did not complete; no counts checked");
      return;
    end
    t_rst    = rst_rises[0];
    t_hold   = hold_falls[0];
    t_bypass = bypass_falls[0];
    t_valid  = valid_rises[0];

    // counts from the reset release
    n_hold = edges_in(SEQ_RISES, t_rst, t_hold);
    if (!count_ok(t_rst, n_hold, HOLD_EDGES))
      fail($sformatf("cds_hold high for %0d rising edges after the reset release, against %0d (synchroniser)",
                     n_hold, HOLD_EDGES));
    n_bypass = edges_in(SEQ_RISES, t_rst, t_bypass);
    if (!count_ok(t_rst, n_bypass, BYPASS_EDGES))
      fail($sformatf("lpf_bypass high for %0d rising edges after the reset release, against %0d (synchroniser + N_B)",
                     n_bypass, BYPASS_EDGES));
    n_valid = edges_in(SEQ_RISES, t_rst, t_valid);
    if (!count_ok(t_rst, n_valid, VALID_EDGES))
      fail($sformatf("valid rose after %0d rising edges after the reset release, against %0d (synchroniser + N_V)",
                     n_valid, VALID_EDGES));
    // valid on the first falling edge after its count
    if (n_valid >= 1 && n_valid <= seq_rises.size()) begin
      t_fall = seq_rises[edges_in(SEQ_RISES, -1.0, t_rst) + n_valid - 1];
      n_falls = edges_in(SEQ_FALLS, t_fall, t_valid);
      if (n_falls != 1)
        fail($sformatf("valid rose %0d falling edges after its counted rising edge, against the first", n_falls));
    end
    // moves on their edges
    if (t_hold - last_before(SEQ_RISES, t_hold) > T_MOVE)
      fail("cds_hold fell away from a rising edge of seq_clk");
    if (t_bypass - last_before(SEQ_RISES, t_bypass) > T_MOVE)
      fail("lpf_bypass fell away from a rising edge of seq_clk");
    if (!(t_hold < t_bypass && t_bypass < t_valid))
      fail("the order is not cds_hold, lpf_bypass, valid");

    // counts on the clk pin from the pd release, for the log
    clk_hold   = edges_in(CLK_RISES, t_release, t_hold);
    clk_bypass = edges_in(CLK_RISES, t_release, t_bypass);
    $display("case %-34s release %8.3f ns after a clk rise, reset delay %7.3f ns, clk rises after pd with cds_hold high %0d, lpf_bypass high %0d, valid after %0.3f us",
             name, release_phase, t_rst - t_release, clk_hold, clk_bypass, (t_valid - t_release) / 1000.0);
  endtask


  // stimulus

  task automatic power_down_long();
    pd = 1'b1;
    #(T_RAIL_DOWN + 2 * T);
  endtask

  task automatic release_at(string name, realtime offset);
    power_down_long();
    @(posedge clk);
    #(offset);
    release_and_check(name);
  endtask

  task automatic interrupt(realtime after, realtime width);
    case_name = "interrupted sequence";
    pd = 1'b0;
    #(after);
    pd = 1'b1;
    #(width);
  endtask

  realtime offsets[$], afters[$], widths[$];
  realtime t_glitch;

  initial begin
`ifndef GATE
    if (dut.N_B != N_B || dut.N_V != N_V)
      fail($sformatf("the sequencer has N_B %0d and N_V %0d, against the plan's %0d and %0d",
                     dut.N_B, dut.N_V, N_B, N_V));
`endif
    #(1.0);
    check_pd_levels("at power-on");
    #(T_RAIL_DOWN + 2 * T);

    // release at each phase of the clock
    offsets = '{0.3, 5.0, T_H - 1.0, T_H + T_GAP + 1.0, 100.0, T / 4, T / 2 - 0.3, T / 2 + 0.3,
                T / 2 + T_FALL + 1.0, 3 * T / 4, T - T_RST - 1.0, T - T_RST + T_SEQ_RISE - 0.3,
                T - T_RST + T_SEQ_RISE + 0.3, T - 20.0, T - 0.3};
    foreach (offsets[i])
      release_at($sformatf("release %0.1f ns after clk rise", offsets[i]), offsets[i]);

    // power-down in the middle of the sequence
    begin
      afters = '{T_RST + 0.5 * T, T_RST + 2.5 * T, T_RST + 4.5 * T, T_RST + 7.7 * T};
      foreach (afters[i]) begin
        power_down_long();
        @(posedge clk);
        interrupt(afters[i], T_RAIL_DOWN + 3 * T);
        release_and_check($sformatf("release after pd at %0.2f us of a sequence", afters[i] / 1000.0));
      end
    end

    // power-down after valid
    power_down_long();
    @(posedge clk);
    #(T / 3);
    release_and_check("first release before pd after valid");
    pd = 1'b1;
    #(3 * T);
    @(posedge clk);
    #(T / 3);
    release_and_check("release after pd after valid");

    // pd glitches with the rail still up
    begin
      widths = '{1.0, 20.0, 600.0};
      foreach (widths[i]) begin
        // between the end of cds_hold and the end of the bypass
        power_down_long();
        @(posedge clk);
        interrupt(T_RST + 2.5 * T, widths[i]);
        release_and_check($sformatf("%0.0f ns pd glitch mid-sequence", widths[i]));
        // after valid, in h
        @(posedge clk);
        #(2.0);
        pd = 1'b1;
        #(widths[i]);
        release_and_check($sformatf("%0.0f ns pd glitch after valid, in h", widths[i]));
        // after valid, ending just before a seq_clk rise
        @(posedge clk);
        t_glitch = T_SEQ_RISE - 2 * T_GATE - 0.3 - widths[i];
        #(t_glitch < 0.0 ? t_glitch + T : t_glitch);
        pd = 1'b1;
        #(widths[i]);
        release_and_check($sformatf("%0.0f ns pd glitch ending before seq_clk rise", widths[i]));
        // in the reset delay
        power_down_long();
        @(posedge clk);
        interrupt(T_RAIL_UP / 2, widths[i]);
        release_and_check($sformatf("%0.0f ns pd glitch in the reset delay", widths[i]));
      end
    end

    // glitch at the valid edge
    power_down_long();
    @(posedge clk);
    #(T / 3);
    recording = 1'b0;
    pd = 1'b0;
    wait (seq_rst_n === 1'b1);
    repeat (VALID_EDGES) @(posedge seq_clk);
    @(negedge clk);
    #(1.0);
    pd = 1'b1;
    #(20.0);
    release_and_check("20 ns pd glitch at the valid edge");

    pd = 1'b1;
    #(T);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
