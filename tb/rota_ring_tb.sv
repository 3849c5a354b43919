// rota ring testbench
`timescale 1ns / 1ps

module rota_ring_tb;

  localparam real HALF_PERIOD = 500.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       freeze = 1'b0;
  logic [1:0] sel = 2'b00;
  logic [3:0] en;

  int failures = 0;
  int checks = 0;
  bit watching = 1'b0;

  rota_ring dut (
      .clk   (clk),
      .rst_n (rst_n),
      .freeze(freeze),
      .sel   (sel),
      .en    (en)
  );

  // Copies of the counter for the reset test from power-up
  // Nothing in this bench presets their flops, so each starts unknown as after power-up.
  // FROZEN has TEST_FREEZE high and pair 3 selected from the start.
  localparam int COPIES = 3;
  localparam int QUIET = 0, RUNNING = 1, FROZEN = 2;

  logic [COPIES-1:0]      cold_clk = '0;
  logic [COPIES-1:0]      cold_rst_n = '1;
  logic [COPIES-1:0]      cold_freeze = 3'b100;
  logic [COPIES-1:0][1:0] cold_sel = {2'd3, 2'd1, 2'd2};
  logic [COPIES-1:0][3:0] cold_en;
  bit   [COPIES-1:0]      cold_armed = '0;

  for (genvar copy = 0; copy < COPIES; copy++) begin : cold
    rota_ring ring (
        .clk   (cold_clk[copy]),
        .rst_n (cold_rst_n[copy]),
        .freeze(cold_freeze[copy]),
        .sel   (cold_sel[copy]),
        .en    (cold_en[copy])
    );

    // Fail on any X or Z once the reset has been asserted
    // Test each vector apart, because Icarus 13 reports a concatenation that holds a packed
    // array element as unknown.
    always @(cold_en[copy] or ring.count or ring.reset_sync or cold_armed[copy]) begin
      if (cold_armed[copy]
          && ($isunknown(cold_en[copy]) || $isunknown(ring.count) || $isunknown(ring.reset_sync))) begin
        failures++;
        $display("FAIL power-up copy %0d: en %b, count %b, synchronizer %b at %0d ns",
                 copy, cold_en[copy], ring.count, ring.reset_sync, $time);
      end
    end
  end

  // Reference model in pair numbers
  // The count stays on pair 0 while either synchronizer flop still holds the reset,
  // because a 0 in the first flop reaches the count's reset at the same edge.
  bit [1:0] model_sync;
  int       model_pair;

  always @(negedge rst_n) begin
    model_sync = 2'b00;
    model_pair = 0;
  end

  always @(posedge clk) begin
    if (rst_n) begin
      if (model_sync != 2'b11)
        model_pair = 0;
      else if (freeze)
        model_pair = sel;
      else
        model_pair = (model_pair + 1) % 4;
      model_sync = {model_sync[0], 1'b1};
    end
  end

  function automatic logic [3:0] model_en();
    return 4'b0001 << (freeze ? int'(sel) : model_pair);
  endfunction

  function automatic int pair_of(logic [3:0] value);
    for (int pair = 0; pair < 4; pair++)
      if (value == (4'b0001 << pair)) return pair;
    return -1;
  endfunction

  // Compare with the model
  task automatic check(string label);
    checks++;
    if ($isunknown(en) || $countones(en) != 1 || en !== model_en()) begin
      failures++;
      $display("FAIL %s: en %b, expected %b at %0d ns", label, en, model_en(), $time);
    end
  endtask

  // Expect one pair, whatever the model holds
  task automatic expect_pair(string label, int pair);
    checks++;
    if (en !== (4'b0001 << pair)) begin
      failures++;
      $display("FAIL %s: en %b, expected pair %0d at %0d ns", label, en, pair, $time);
    end
  endtask

  // Watch every change of EN once a reset has been applied
  always @(en) begin
    if (watching && ($isunknown(en) || $countones(en) != 1)) begin
      failures++;
      $display("FAIL watch: en %b at %0d ns", en, $time);
    end
  end

  // Give rising edges at 1 MHz and check before each
  task automatic run_clock(int edges, string label);
    repeat (edges) begin
      #(HALF_PERIOD - 1.0);
      check({label, ", before edge"});
      #1.0 clk = 1'b1;
      #1.0 check({label, ", after edge"});
      #(HALF_PERIOD - 1.0) clk = 1'b0;
    end
  endtask

  // Count the rising edges until EN leaves its pair
  task automatic edges_to_leave(output int edges, input int limit);
    logic [3:0] start;
    start = en;
    edges = 0;
    while (en === start && edges < limit) begin
      #HALF_PERIOD clk = 1'b1;
      edges++;
      #1.0;
      if (en !== start) break;
      #(HALF_PERIOD - 1.0) clk = 1'b0;
    end
    if (clk) #(HALF_PERIOD - 1.0) clk = 1'b0;
  endtask

  // Check the rotation order from the current pair
  task automatic check_order(string label, int edges);
    int previous;
    previous = pair_of(en);
    repeat (edges) begin
      #HALF_PERIOD clk = 1'b1;
      #1.0;
      checks++;
      if (pair_of(en) != (previous + 1) % 4) begin
        failures++;
        $display("FAIL %s: pair %0d after pair %0d at %0d ns", label, pair_of(en), previous, $time);
      end
      previous = pair_of(en);
      #(HALF_PERIOD - 1.0) clk = 1'b0;
    end
  endtask

  // Reset with the clock stopped
  task automatic reset_quiet();
    #10 rst_n = 1'b0;
    #10 rst_n = 1'b1;
  endtask

  // Expect one pair on a power-up copy
  task automatic cold_expect(int copy, string label, int pair);
    checks++;
    if (cold_en[copy] !== (4'b0001 << pair)) begin
      failures++;
      $display("FAIL power-up copy %0d, %s: en %b, expected pair %0d at %0d ns", copy, label, cold_en[copy],
               pair, $time);
    end
  endtask

  // Release a copy's reset between edges and follow it through the synchronizer and one rotation
  // The clock must be low, with a rising edge due now.
  task automatic cold_release(int copy, string label);
    #(HALF_PERIOD / 2) cold_rst_n[copy] = 1'b1;
    #(HALF_PERIOD / 2) cold_expect(copy, {label, ", released"}, 0);
    for (int step = 1; step <= 6; step++) begin
      cold_clk[copy] = 1'b1;
      #1.0 cold_expect(copy, {label, step < 3 ? ", inside the synchronizer" : ", rotating"},
                       step < 3 ? 0 : (step - 2) % 4);
      #(HALF_PERIOD - 1.0) cold_clk[copy] = 1'b0;
      #HALF_PERIOD;
    end
  endtask

  int edges;
  int pair;
  int stopped_pair;
  real offset;
  real offsets[5] = '{-20.0, -0.5, 0.0, 0.5, 20.0};

  // Bound the run
  initial begin
    #1_000_000 $fatal(1, "logic bench did not finish within 1 ms");
  end

  initial begin
    // Assert the reset from power-up with the clock stopped
    $display("test reset from the unknown power-up state, clock stopped");
    #100 cold_rst_n[QUIET] = 1'b0;
    #1 cold_armed[QUIET] = 1'b1;
    cold_expect(QUIET, "reset asserted, clock stopped", 0);
    #2000 cold_expect(QUIET, "reset held, clock stopped", 0);
    cold_release(QUIET, "clock stopped");

    // Assert the reset from power-up between edges of a running clock
    $display("test reset from the unknown power-up state, clock running");
    repeat (5) begin
      #HALF_PERIOD cold_clk[RUNNING] = 1'b1;
      #HALF_PERIOD cold_clk[RUNNING] = 1'b0;
    end
    #200 cold_rst_n[RUNNING] = 1'b0;
    #1 cold_armed[RUNNING] = 1'b1;
    cold_expect(RUNNING, "reset asserted between edges", 0);
    #(HALF_PERIOD - 201.0);
    repeat (3) begin
      cold_clk[RUNNING] = 1'b1;
      #1.0 cold_expect(RUNNING, "reset held, clock running", 0);
      #(HALF_PERIOD - 1.0) cold_clk[RUNNING] = 1'b0;
      #HALF_PERIOD;
    end
    cold_release(RUNNING, "clock running");

    // Power up frozen on pair 3, then reset and leave the freeze with the clock stopped
    $display("test reset from the unknown power-up state, frozen");
    cold_expect(FROZEN, "frozen from power-up", 3);
    #100 cold_rst_n[FROZEN] = 1'b0;
    #1 cold_armed[FROZEN] = 1'b1;
    cold_expect(FROZEN, "reset asserted while frozen", 3);
    #2000 cold_freeze[FROZEN] = 1'b0;
    #1 cold_expect(FROZEN, "freeze released under reset", 0);
    #2000 cold_release(FROZEN, "after freeze");

    // Power up in every state of the flops, with no reset and no clock
    $display("test power-up in each flop state without reset");
    for (int state = 0; state < 16; state++) begin
      dut.count = state[1:0];
      dut.reset_sync = state[3:2];
      #1;
      checks++;
      if ($isunknown(en) || $countones(en) != 1) begin
        failures++;
        $display("FAIL power-up state %0d: en %b", state, en);
      end

      // Clock on without reset, and expect the rotation within three edges
      model_sync = state[3:2];
      model_pair = pair_of(en);
      run_clock(3, "power-up, clocked");
      check_order("power-up order", 4);
      model_pair = pair_of(en);
    end

    // Assert the reset without a clock and require a known pair 0
    $display("test reset without a clock");
    clk = 1'b0;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    check("reset asserted, no clock");
    expect_pair("reset asserted, no clock", 0);
    #5000;
    check("reset held, no clock");
    rst_n = 1'b1;
    #5000;
    check("reset released, no clock");
    expect_pair("reset released, no clock", 0);

    // Leave reset on the third rising edge
    $display("test reset release with the clock running");
    edges_to_leave(edges, 10);
    checks++;
    if (edges != 3 || pair_of(en) != 1) begin
      failures++;
      $display("FAIL reset release: left pair 0 after %0d edges for pair %0d", edges, pair_of(en));
    end
    model_sync = 2'b11;
    model_pair = pair_of(en);
    check_order("rotation after reset", 8);
    model_pair = pair_of(en);

    // Release the reset near a rising edge
    foreach (offsets[index]) begin
      offset = offsets[index];
      $display("test reset released %0.1f ns from a rising edge", offset);
      rst_n = 1'b0;
      #1 expect_pair("reset near edge, asserted", 0);
      #(HALF_PERIOD - 2.0);
      // Clock rises at HALF_PERIOD after this point
      fork
        begin
          #(HALF_PERIOD + offset) rst_n = 1'b1;
        end
        begin
          #HALF_PERIOD clk = 1'b1;
          #HALF_PERIOD clk = 1'b0;
        end
      join
      if (!rst_n) #(HALF_PERIOD + offset) rst_n = 1'b1;
      edges_to_leave(edges, 10);
      checks++;
      // A release at the edge itself may take either count
      if (pair_of(en) != 1 || !(edges == 2 || edges == 3) || offset != 0.0 && edges != (offset > 0.0 ? 3 : 2)) begin
        failures++;
        $display("FAIL reset near edge %0.1f ns: left pair 0 after %0d edges for pair %0d", offset, edges, pair_of(en));
      end
      model_sync = 2'b11;
      model_pair = pair_of(en);
      check_order("rotation after reset near edge", 5);
      model_pair = pair_of(en);
    end

    // Assert the reset near a rising edge, which must act at once
    $display("test reset asserted near a rising edge");
    #(HALF_PERIOD - 0.5) rst_n = 1'b0;
    #0.5 clk = 1'b1;
    #0.1 expect_pair("reset asserted at edge", 0);
    #(HALF_PERIOD - 0.1) clk = 1'b0;
    rst_n = 1'b1;
    run_clock(3, "after reset at edge");
    model_pair = pair_of(en);

    // Freeze on each pair with the clock running
    for (int held = 0; held < 4; held++) begin
      $display("test freeze on pair %0d with the clock running", held);
      run_clock(held + 1, "rotation before freeze");
      #100 sel = held[1:0];
      freeze = 1'b1;
      #1 check("frozen, running");
      expect_pair("frozen, running", held);
      run_clock(5, "frozen, running");
      #100 freeze = 1'b0;
      #1 expect_pair("released, running", held);
      check("released, running");

      // Resume from the held pair at the first edge
      edges_to_leave(edges, 3);
      checks++;
      if (edges != 1 || pair_of(en) != (held + 1) % 4) begin
        failures++;
        $display("FAIL resume from pair %0d: pair %0d after %0d edges", held, pair_of(en), edges);
      end
      model_pair = pair_of(en);
      check_order("resume order, running", 6);
      model_pair = pair_of(en);
    end

    // Change the held pair while frozen and running
    $display("test held pair changed while frozen");
    freeze = 1'b1;
    for (int step = 0; step < 8; step++) begin
      #100 sel = step[1:0] ^ 2'b10;
      #1 check("held pair changed");
      run_clock(2, "held pair changed");
    end
    #100 freeze = 1'b0;
    #1 check("released after changes");
    model_pair = pair_of(en);
    check_order("resume after changes", 4);
    model_pair = pair_of(en);

    // Freeze on each pair with the clock stopped
    for (int last = 0; last < 4; last++) begin
      $display("test freeze with the clock stopped on pair %0d", last);
      while (pair_of(en) != last) run_clock(1, "rotation before stop");
      stopped_pair = pair_of(en);
      for (int held = 0; held < 4; held++) begin
        #2000 sel = 2'(held + last);
        freeze = 1'b1;
        #1 expect_pair("frozen, stopped", (held + last) % 4);
        #2000 sel = 2'(held + last + 1);
        #1 expect_pair("frozen, stopped, moved", (held + last + 1) % 4);
      end
      #2000 freeze = 1'b0;
      #1 expect_pair("released, stopped", stopped_pair);
      check("released, stopped");
      #2000 expect_pair("released, still stopped", stopped_pair);

      // Resume from the last counted pair
      edges_to_leave(edges, 3);
      checks++;
      if (edges != 1 || pair_of(en) != (stopped_pair + 1) % 4) begin
        failures++;
        $display("FAIL resume after stopped freeze on pair %0d: pair %0d after %0d edges", stopped_pair, pair_of(en), edges);
      end
      model_pair = pair_of(en);
      check_order("resume order, stopped", 5);
      model_pair = pair_of(en);
    end

    // Stop the clock inside a freeze and resume from the last loaded pair
    $display("test clock stopped inside a freeze");
    #100 sel = 2'd2;
    freeze = 1'b1;
    run_clock(3, "frozen before stop");
    #3000 sel = 2'd0;
    #1 expect_pair("frozen, stopped after load", 0);
    #3000 freeze = 1'b0;
    #1 expect_pair("released after stop in freeze", 2);
    check("released after stop in freeze");
    edges_to_leave(edges, 3);
    checks++;
    if (edges != 1 || pair_of(en) != 3) begin
      failures++;
      $display("FAIL resume after stop in freeze: pair %0d after %0d edges", pair_of(en), edges);
    end
    model_pair = pair_of(en);

    // Release the freeze near a rising edge
    foreach (offsets[index]) begin
      offset = offsets[index];
      $display("test freeze released %0.1f ns from a rising edge", offset);
      sel = 2'd1;
      freeze = 1'b1;
      run_clock(2, "frozen before near-edge release");
      #(HALF_PERIOD - 2.0);
      fork
        begin
          #(HALF_PERIOD + offset) freeze = 1'b0;
        end
        begin
          #HALF_PERIOD clk = 1'b1;
          #HALF_PERIOD clk = 1'b0;
        end
      join
      if (freeze) #(HALF_PERIOD + offset) freeze = 1'b0;
      #1;
      pair = pair_of(en);
      checks++;
      // Only one Gray bit moves at a release, so either pair is whole
      if (!(pair == 1 || pair == 2) || (offset < 0.0 && pair != 2) || (offset > 0.0 && pair != 1)) begin
        failures++;
        $display("FAIL freeze release near edge %0.1f ns: pair %0d", offset, pair);
      end
      model_pair = pair;
      check_order("resume after near-edge release", 5);
      model_pair = pair_of(en);
    end

    // Reset while frozen shows the held pair, then counts from pair 0
    $display("test reset while frozen");
    sel = 2'd3;
    freeze = 1'b1;
    #100 rst_n = 1'b0;
    #1 expect_pair("reset while frozen", 3);
    run_clock(2, "reset held while frozen");
    #100 rst_n = 1'b1;
    run_clock(4, "released reset while frozen");
    #100 freeze = 1'b0;
    #1 expect_pair("freeze released after reset", 3);
    model_pair = pair_of(en);
    check_order("order after reset while frozen", 4);

    // Reset with the clock stopped returns to pair 0 at once
    $display("test reset with the clock stopped mid-rotation");
    run_clock(1, "rotation before quiet reset");
    reset_quiet();
    #1 expect_pair("quiet reset", 0);
    check("quiet reset");

    $display("%0d checks run", checks);
    $display("failures = %0d", failures);

    // End with an error status on any failure, because vvp exits 0 after $finish
    // The sign-off bench passes +count and judges the printed count itself.
    if (failures != 0 && !$test$plusargs("count")) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
