// Rebtune tuner testbench

`timescale 1ns/1ps

module tuner_tb;

  localparam real PERIOD = 3906.0;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       por_n;
  logic       force_en = 1'b0;
  logic       chop_en = 1'b0;
  logic [4:0] fw = 5'd0;
  logic       cmp = 1'b0;
  logic [4:0] bank;
  logic       word_valid;
  logic       ready;
  logic       bs;
  logic       tune;
  logic       rst1;
  logic       rst2;
  logic       frz;
  logic       phase;
  logic       sin_open;
  logic       dac_hold;
  logic       sleep;
  logic       cmp_en;
  logic       chop;

  tuner dut (
    .clk       (clk),
    .pd        (pd),
    .por_n     (por_n),
    .force_en  (force_en),
    .chop_en   (chop_en),
    .fw        (fw),
    .cmp       (cmp),
    .bank      (bank),
    .word_valid(word_valid),
    .ready     (ready),
    .bs        (bs),
    .tune      (tune),
    .rst1      (rst1),
    .rst2      (rst2),
    .frz       (frz),
    .phase     (phase),
    .sin_open  (sin_open),
    .dac_hold  (dac_hold),
    .sleep     (sleep),
    .cmp_en    (cmp_en),
    .chop      (chop)
  );

  wire [17:0] outputs = {bank, word_valid, ready, bs, tune, rst1, rst2, frz, phase,
                         sin_open, dac_hold, sleep, cmp_en, chop};

  int      passed = 0;
  int      failed = 0;
  int      target = 0;
  bit      clock_running = 1'b1;
  bit      watch_unknown = 1'b0;
  int      unknown_events = 0;
  logic [17:0] unknown_outputs = '0;
  int      searches = 0;
  realtime pd_fall = 0;
  realtime ready_rise = 0;
  realtime tune_rise = 0;
  logic [15:0] noise = 16'hace1;
  int      falls = 0;
  realtime fall_time = 0;
  int      release_falls = 0;
  int      chop_edges = 0;
  int      chop_off_edge = 0;
  int      chop_outside = 0;
  realtime chop_rise = 0;
  real     chop_period = 0;

  // Run the clock
  always begin
    #(PERIOD / 2);
    if (clock_running)
      clk = ~clk;
  end

  // Model the comparator
  // It strobes on the rising edge and its latch holds q until the next strobe. While tuning,
  // q = 1 keeps the trial bit when the trial word is at or below the target, so a search
  // must end on the target itself.
  always @(posedge clk)
    if (cmp_en) begin
      noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
      cmp   <= #5 tune ? (bank <= target) : noise[0];
    end

  // Record edges
  always @(negedge pd) pd_fall = $realtime;
  always @(posedge ready) ready_rise = $realtime;
  always @(posedge tune) begin
    tune_rise = $realtime;
    searches++;
  end
  always @(negedge clk) begin
    falls++;
    fall_time = $realtime;
  end
  always @(negedge sin_open) begin
    release_falls = falls;
    chop_rise     = 0;
    chop_period   = 0;
  end

  // Record chop edges
  // pd and por clear chop without a clock, so only the edges outside power-down must fall on
  // a falling clk edge. chop may rise only while converting.
  always @(chop)
    if (pd === 1'b0 && por_n === 1'b1) begin
      chop_edges++;
      if ($realtime != fall_time)
        chop_off_edge++;
    end
  always @(posedge chop) begin
    if (sin_open !== 1'b0)
      chop_outside++;
    if (chop_rise > 0)
      chop_period = ($realtime - chop_rise) / PERIOD;
    chop_rise = $realtime;
  end

  // Watch for unknown outputs
  // The watch also wakes when it is switched on, so an output that is already unknown counts.
  always @(outputs or watch_unknown)
    if (watch_unknown && $isunknown(outputs)) begin
      unknown_events++;
      for (int index = 0; index < 18; index++)
        if ($isunknown(outputs[index]))
          unknown_outputs[index] = 1'b1;
      $display("  unknown output %b at %0t", outputs, $time);
    end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      $display("  pass  %s", what);
    end else begin
      failed++;
      $display("  FAIL  %s (at %0t ns)", what, $time);
    end
  endtask

  function automatic real clocks_since(input realtime start);
    return ($realtime - start) / PERIOD;
  endfunction

  // Check the power-down state
  task automatic check_powered_down(input string when);
    check(!ready && !tune && !frz && !phase && rst1 && rst2 && sin_open && dac_hold
          && !cmp_en && sleep && !chop, {when, ": power-down state"});
  endtask

  // Reset with pd high
  // This is the datasheet's power-up order: pd is held high until the supply is good.
  task automatic power_on();
    @(negedge clk);
    por_n = 1'b0;
    pd    = 1'b1;
    #(3 * PERIOD);
    por_n = 1'b1;
    #(3 * PERIOD);
  endtask

  // Release pd a given time after a rising edge
  task automatic release_pd(input real offset);
    @(posedge clk);
    #(offset);
    pd = 1'b0;
  endtask

  // Wait for ready or give up
  task automatic wait_ready(input int clocks);
    for (int count = 0; count < 8 * clocks && !ready; count++)
      #(PERIOD / 8);
  endtask

  task automatic wait_tune(input int clocks);
    for (int count = 0; count < 8 * clocks && !tune; count++)
      #(PERIOD / 8);
  endtask

  // Follow a search clock by clock
  // Call it in the first half of the clock in which tune rose. It returns the number of
  // controls found off the bit schedule and the word the search should end on.
  task automatic follow_search(output int errors, output logic [4:0] expected);
    logic previous_phase;
    int   slot;
    bit   last;
    int   errors_before;

    errors   = 0;
    expected = 5'd0;
    for (int clock = 0; clock <= 30; clock++) begin
      slot = clock % 6;
      last = clock == 30;
      errors_before = errors;

      #1;
      if (rst1 !== (slot == 0)) errors++;
      if (frz !== (slot == 0 || slot == 5)) errors++;
      if (rst2 !== !(slot == 5 || (slot == 0 && clock > 0))) errors++;
      if (tune !== 1'b1 || sin_open !== 1'b1 || ready !== 1'b0 || bs !== 1'b0) errors++;
      if (chop !== 1'b0) errors++;
      previous_phase = phase;

      @(negedge clk);
      #1;
      if (slot == 0) begin
        if (clock > 0)
          expected[5 - clock / 6] = cmp;
        if (!last)
          expected[4 - clock / 6] = 1'b1;
        if (bank !== expected) errors++;
      end
      if (phase !== (previous_phase ^ (slot >= 1 && slot <= 4))) errors++;
      if (rst2 !== (slot != 5) || chop !== 1'b0) errors++;
      if (errors > errors_before)
        $display("  schedule off at search clock %0d", clock);

      @(posedge clk);
    end

    #1;
    if (tune || rst1 || rst2 || sin_open || ready || bank !== expected) errors++;
    @(posedge clk);
    #1;
    if (!ready || !word_valid || bank !== expected) errors++;
  endtask

  // Follow chop clock by clock
  // Counted in falling clk edges from the release, chop must toggle at edges 16, 32 and so on
  // and hold in between, or stay low when chop_en was sampled low. It returns the number of
  // half clocks off that schedule and of edges missing or extra in the window.
  task automatic follow_chop(input bit running, input int clocks, output int errors);
    int  count;
    int  first;
    int  edges_before;
    bit  expected;

    errors       = 0;
    first        = falls - release_falls;
    edges_before = chop_edges;
    for (int clock = 0; clock < clocks; clock++) begin
      @(negedge clk);
      #1;
      count    = falls - release_falls;
      expected = running && count / 16 % 2 == 1;
      if (chop !== expected) errors++;
      @(posedge clk);
      #1;
      if (chop !== expected) errors++;
    end
    if (chop_edges - edges_before != (running ? count / 16 - first / 16 : 0)) errors++;
  endtask

  task automatic check_chop(input bit running, input int clocks, input string when);
    int errors;

    follow_chop(running, clocks, errors);
    if (running)
      check(errors == 0, {when, ": chop toggles every 16 falling edges from the release"});
    else
      check(errors == 0, {when, ": chop low and static"});
  endtask

  // Run a cold wake against a target
  task automatic cold_wake(input int value, input real offset);
    int         errors;
    logic [4:0] expected;
    real        clocks;

    $display("cold wake, target %0d", value);
    target = value;
    power_on();
    check(!word_valid && bank == 5'd0, "flag and word cleared by por");
    release_pd(offset);
    wait_tune(8);
    check(tune === 1'b1, "search started");
    follow_search(errors, expected);
    check(errors == 0, "every clock of the search on the bit schedule");
    clocks = (ready_rise - pd_fall) / PERIOD;
    $display("  word %0d, ready %.2f clocks after pd fell", bank, clocks);
    check(bank == value, "search ends on the target");
    check(word_valid, "flag set");
    check(ready && clocks <= 36.0, "ready within 36 clocks");
    check(!sin_open && !rst1 && !rst2 && !dac_hold && cmp_en && !sleep, "loop released");
    check_chop(chop_en, 70, "cold wake");
  endtask

  // Run a warm wake
  task automatic warm_wake(input real offset, input logic [4:0] word);
    int  searches_before;
    real clocks;

    $display("warm wake, pd released %.0f ns after a rising edge", offset);
    @(negedge clk);
    pd = 1'b1;
    #(3 * PERIOD);
    searches_before = searches;
    release_pd(offset);
    wait_ready(10);
    clocks = (ready_rise - pd_fall) / PERIOD;
    $display("  ready %.2f clocks after pd fell", clocks);
    check(ready && clocks <= 5.0, "ready within 5 clocks");
    check(searches == searches_before, "no search");
    check(bank == word && word_valid, "banks on the stored word");
    check_chop(chop_en, 70, "warm wake");
  endtask

  // Check the bitstream register
  task automatic check_bitstream();
    int   errors = 0;
    logic sample;

    $display("bitstream while converting");
    for (int clock = 0; clock < 20; clock++) begin
      @(negedge clk);
      sample = cmp;
      #1;
      if (bs !== sample) errors++;
    end
    check(errors == 0, "bs follows q at every falling edge");
  endtask

  initial begin
    int         targets [6];
    int         errors;
    int         searches_before;
    logic [4:0] expected;
    realtime    edge_time;
    real        clocks;

    targets = '{0, 1, 15, 16, 30, 31};

    // Power up with pd low
    // por_n starts unknown, as on an unpowered chip, because an asynchronous reset that is
    // already low at time zero gives the flops no edge to act on.
    $display("reset");
    #1;
    por_n = 1'b0;
    #1;
    check(!$isunknown(outputs), "no unknown output during por");
    check_powered_down("por");
    check(!word_valid && bank == 5'd0, "flag and word cleared");
    watch_unknown = 1'b1;
    #(3 * PERIOD);
    por_n = 1'b1;
    #(40 * PERIOD);
    check(!$isunknown(outputs), "no unknown output after por");
    check(searches == 0 && !ready && sleep && dac_hold && !cmp_en,
          "pd low through por: not armed, no wake");

    // Search every target, chopping on every other wake
    for (int index = 0; index < 6; index++) begin
      chop_en = index % 2;
      cold_wake(targets[index], index % 2 == 0 ? 1.0 : PERIOD - 1.0);
    end
    check_bitstream();

    // Wake warm
    warm_wake(1.0, 5'd31);
    warm_wake(PERIOD / 2, 5'd31);
    warm_wake(PERIOD - 1.0, 5'd31);

    // Chop
    $display("chop on a cold wake, chop_en dropped during the search");
    target  = 11;
    chop_en = 1'b1;
    power_on();
    release_pd(1.0);
    wait_tune(8);
    check(tune && chop === 1'b0, "chop low through settle");
    chop_en = 1'b0;
    follow_search(errors, expected);
    check(errors == 0 && bank == 5'd11, "search on the bit schedule with chop low");
    check_chop(1'b1, 100, "chop_en dropped after the wake");
    $display("  chop period %.2f clocks", chop_period);
    check(chop_period > 31.99 && chop_period < 32.01, "chop period of 32 clocks");
    chop_en = 1'b1;
    #(10 * PERIOD);
    chop_en = 1'b0;
    check_chop(1'b1, 10, "chop_en pulsed while converting");
    check(chop === 1'b1, "chop high before pd");
    @(negedge clk);
    #(PERIOD / 4);
    pd = 1'b1;
    #1;
    check_powered_down("chop high, at once");

    $display("warm wake with chop_en low, raised after the release");
    #(3 * PERIOD);
    release_pd(1.0);
    wait_ready(10);
    chop_en = 1'b1;
    check(ready && bank == 5'd11, "warm wake");
    check_chop(1'b0, 100, "chop_en raised after the wake");

    $display("warm wake with chop_en raised as pd falls");
    @(negedge clk);
    pd = 1'b1;
    chop_en = 1'b0;
    #(3 * PERIOD);
    release_pd(1.0);
    #1;
    chop_en = 1'b1;
    wait_ready(10);
    check(ready && bank == 5'd11, "warm wake");
    check_chop(1'b1, 80, "chop_en sampled as the sequencer leaves idle");

    $display("warm wake with chop_en dropped in settle");
    @(negedge clk);
    pd = 1'b1;
    #1;
    check_powered_down("chop running, at once");
    #(3 * PERIOD);
    release_pd(1.0);
    @(posedge clk);
    @(posedge clk);
    #1;
    check(!dac_hold, "sequencer out of idle");
    chop_en = 1'b0;
    wait_ready(10);
    check_chop(1'b1, 80, "chop_en dropped after the wake");
    @(negedge clk);
    pd = 1'b1;
    #(3 * PERIOD);

    // Force before any search
    $display("forced wake before any search");
    power_on();
    force_en = 1'b1;
    chop_en  = 1'b1;
    fw       = 5'd22;
    target   = 7;
    searches_before = searches;
    release_pd(1.0);
    wait_ready(10);
    clocks = (ready_rise - pd_fall) / PERIOD;
    $display("  ready %.2f clocks after pd fell, banks %0d", clocks, bank);
    check(ready && clocks <= 5.0, "ready within 5 clocks");
    check(bank == 5'd22, "banks on fw");
    check(searches == searches_before, "no search");
    check(!word_valid, "flag stays clear");
    fw = 5'd9;
    #(4 * PERIOD);
    check(bank == 5'd22, "fw held until pd");
    check_chop(1'b1, 70, "forced wake");

    $display("cold wake after the forced one");
    @(negedge clk);
    pd = 1'b1;
    #1;
    check(bank == 5'd0, "stored word untouched by the forced wake");
    force_en = 1'b0;
    chop_en  = 1'b0;
    #(3 * PERIOD);
    release_pd(1.0);
    wait_ready(40);
    check(searches == searches_before + 1 && ready && bank == 5'd7 && word_valid,
          "search runs and stores its word");

    $display("forced wake with a valid word");
    @(negedge clk);
    pd       = 1'b1;
    force_en = 1'b1;
    fw       = 5'd3;
    #(3 * PERIOD);
    searches_before = searches;
    release_pd(1.0);
    wait_ready(10);
    check(ready && bank == 5'd3 && searches == searches_before, "banks on fw, no search");
    check_chop(1'b0, 70, "forced wake with chop_en low");
    @(negedge clk);
    pd = 1'b1;
    #1;
    check(bank == 5'd7 && word_valid, "word and flag untouched");
    force_en = 1'b0;
    warm_wake(1.0, 5'd7);

    // Abort a search
    $display("pd in the middle of a search");
    target = 9;
    power_on();
    release_pd(1.0);
    wait_tune(8);
    #(14 * PERIOD + PERIOD / 4);
    check(tune && !ready, "search running");
    pd = 1'b1;
    #1;
    check_powered_down("pd mid-search, at once");
    #(3 * PERIOD);
    check(!word_valid && bank == 5'd0, "flag clear, word untouched");
    searches_before = searches;
    release_pd(PERIOD / 2);
    wait_ready(40);
    check(searches == searches_before + 1, "next wake searches");
    check(ready && bank == 5'd9 && word_valid, "next wake stores the target");

    // Race pd against the word-write edge
    for (int side = -1; side <= 1; side += 2) begin
      $display("pd %0d ns from the word-write edge", side);
      target = 21;
      power_on();
      release_pd(1.0);
      wait_tune(8);
      edge_time = tune_rise + 31 * PERIOD;
      #(edge_time + side - $realtime);
      pd = 1'b1;
      #(2 * PERIOD);
      $display("  word %0d, flag %0d", bank, word_valid);
      check(!word_valid, "no flag");
      check(bank == 5'd0 || bank == 5'd21, "word old or complete");
      check(bank == (side < 0 ? 5'd0 : 5'd21), side < 0 ? "write blocked" : "word written");
      searches_before = searches;
      release_pd(1.0);
      wait_ready(40);
      check(searches == searches_before + 1 && bank == 5'd21 && word_valid,
            "next wake searches");
    end

    // Race pd against the flag-set edge
    for (int side = -1; side <= 1; side += 2) begin
      $display("pd %0d ns from the flag-set edge", side);
      target = 12;
      power_on();
      release_pd(1.0);
      wait_tune(8);
      edge_time = tune_rise + 32 * PERIOD;
      #(edge_time + side - $realtime);
      pd = 1'b1;
      #(2 * PERIOD);
      $display("  word %0d, flag %0d", bank, word_valid);
      check(bank == 5'd12, "word complete");
      check(word_valid == (side > 0), side < 0 ? "flag blocked" : "flag set");
      searches_before = searches;
      release_pd(1.0);
      wait_ready(40);
      check(searches == searches_before + (side < 0 ? 1 : 0) && bank == 5'd12 && word_valid,
            side < 0 ? "next wake searches" : "next wake is warm");
    end

    // Pulse pd for less than a clock
    $display("pd pulse of 0.3 clock while ready");
    @(posedge clk);
    #(PERIOD / 8);
    searches_before = searches;
    pd = 1'b1;
    #1;
    check_powered_down("short pulse, at once");
    #(0.3 * PERIOD - 1.0);
    pd = 1'b0;
    #1;
    check(!ready && dac_hold && rst1 && sin_open, "still idle after the pulse");
    wait_ready(10);
    clocks = (ready_rise - pd_fall) / PERIOD;
    $display("  ready %.2f clocks after pd fell", clocks);
    check(ready && clocks <= 5.0 && searches == searches_before && bank == 5'd12,
          "warm wake after the pulse");

    $display("pd pulse of 0.3 clock during a search");
    target = 26;
    power_on();
    release_pd(1.0);
    wait_tune(8);
    #(8 * PERIOD + PERIOD / 8);
    searches_before = searches;
    pd = 1'b1;
    #(0.3 * PERIOD);
    pd = 1'b0;
    #1;
    check(!tune && !word_valid, "search aborted");
    wait_ready(40);
    check(searches == searches_before + 1 && ready && bank == 5'd26 && word_valid,
          "next wake searches");

    $display("pd pulse of 0.3 clock on a chip never armed");
    @(negedge clk);
    por_n = 1'b0;
    pd    = 1'b0;
    #1;
    check(!word_valid && bank == 5'd0 && !ready && sleep, "por clears word, flag and ready");
    #(3 * PERIOD);
    por_n = 1'b1;
    #(10 * PERIOD);
    check(searches == searches_before + 1 && !ready && sleep, "no wake without pd");
    target = 4;
    @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b1;
    #(0.3 * PERIOD);
    pd = 1'b0;
    wait_ready(40);
    check(searches == searches_before + 2 && ready && bank == 5'd4, "pulse arms and wakes");

    // Stop the clock while pd is high
    $display("clock stopped while pd is high");
    @(negedge clk);
    clock_running = 1'b0;
    #(2 * PERIOD);
    searches_before = searches;
    pd = 1'b1;
    #1;
    check_powered_down("clock stopped, at once");
    #(5 * PERIOD);
    pd = 1'b0;
    #(5 * PERIOD);
    check(!ready && dac_hold && !cmp_en && rst1 && rst2 && sin_open, "idle until the clock runs");
    clock_running = 1'b1;
    edge_time = $realtime;
    wait_ready(10);
    clocks = (ready_rise - edge_time) / PERIOD;
    $display("  ready %.2f clocks after the clock restarted", clocks);
    check(ready && clocks <= 5.0 && searches == searches_before && bank == 5'd4,
          "warm wake once the clock runs");

    $display("clock stopped during a search, then pd");
    @(negedge clk);
    pd = 1'b1;
    #(2 * PERIOD);
    target = 18;
    por_n    = 1'b0;
    #(2 * PERIOD);
    por_n = 1'b1;
    #(2 * PERIOD);
    release_pd(1.0);
    wait_tune(8);
    #(10 * PERIOD + PERIOD / 4);
    clock_running = 1'b0;
    #(2 * PERIOD);
    check(tune && !ready, "search halted with the clock");
    pd = 1'b1;
    #1;
    check_powered_down("pd on a stopped clock, at once");
    #(2 * PERIOD);
    pd = 1'b0;
    #(2 * PERIOD);
    clock_running = 1'b1;
    searches_before = searches;
    wait_ready(40);
    check(searches == searches_before + 1 && ready && bank == 5'd18 && word_valid,
          "next wake searches");

    // Summarise
    check(unknown_events == 0, "no unknown output after the first por");
    $display("%0d chop edges outside power-down", chop_edges);
    check(chop_off_edge == 0, "every chop edge on a falling clk edge");
    check(chop_outside == 0, "chop never rises while the loop is not converting");
    $display("%0d passed, %0d failed", passed, failed);
    $display("%0d outputs unknown after reset", $countones(unknown_outputs));

    // Stop on failure, which vvp -N turns into exit code 1
    if (failed > 0)
      $stop(0);
    $finish(0);
  end

endmodule
