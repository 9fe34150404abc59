`timescale 1ns / 1ps

module qualify_tb;

  parameter int N = 64;
  parameter int SEED = 20261;

  localparam realtime HALF = 2.0;
  localparam realtime PERIOD = 2 * HALF;

  // gate models with a flop delay need more room; the RTL has none
  parameter realtime TOL = 0.001;
  parameter realtime CLEAR_LIMIT = 1.0;

  logic clk = 1'b0;
  logic sig;
  logic pd;
  wire clk_ok, clk_q, down;

  // a gate netlist has N built in and no parameter
`ifdef GATES
  qualify dut (
`else
  qualify #(.N(N)) dut (
`endif
      .clk(clk),
      .sig(sig),
      .pd(pd),
      .clk_ok(clk_ok),
      .clk_q(clk_q),
      .down(down)
  );

  int failures = 0;
  int seed = SEED;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // clock, with its own record of every edge
  logic running = 1'b0;
  int rises = 0;
  int falls = 0;
  realtime rise_time = -1.0;
  realtime fall_time = -1.0;
  logic ok_at_rise = 1'b0;

  always begin
    wait (running);
    #(HALF);
    if (running) begin
      if (clk) begin
        falls++;
        fall_time = $realtime;
        clk = 1'b0;
      end else begin
        rises++;
        rise_time = $realtime;
        ok_at_rise = clk_ok;
        clk = 1'b1;
      end
    end
  end

  function automatic int edges();
    return rises + falls;
  endfunction

  // stop the clock inside its high or low phase, as a lost light leaves it
  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else @(negedge clk);
    #(HALF / 2);
    running = 1'b0;
    #(HALF);
  endtask

  task automatic start_clock();
    running = 1'b1;
  endtask

  // place a change a few ps before or after a clk edge
  task automatic near_edge(input logic rising, input realtime offset);
    if (rising) @(posedge clk);
    else @(negedge clk);
    if (offset < 0) #(PERIOD + offset);
    else #(offset);
  endtask

  task automatic random_phase();
    @(posedge clk);
    #(0.05 + 0.001 * ($unsigned($random(seed)) % 3900));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // clk_ok: exactly N whole cycles after the clear is released
  logic released;
  assign released = (sig === 1'b1) && (pd === 1'b0);

  int release_rises = 0;
  int ok_rises = 0;

  always @(posedge released) release_rises = rises;

  always @(posedge clk_ok) begin
    ok_rises++;
    if (!released) fail("clk_ok rose while sig was low or pd high");
    else if (rises - release_rises != N + 1)
      fail($sformatf("clk_ok rose after %0d whole cycles of light, expected %0d",
                     rises - release_rises - 1, N));
  end

  task automatic expect_ok();
    int limit;
    limit = N + 3;
    while (clk_ok !== 1'b1 && limit > 0) begin
      @(posedge clk);
      #(TOL);
      limit--;
    end
    if (clk_ok !== 1'b1) fail($sformatf("clk_ok still low %0d cycles after the clear was released", N + 3));
  endtask

  // clear at once, with no clk edge in between
  int clears = 0;
  int edges_at_ok_fall = 0;
  int edges_at_down_fall = 0;

  realtime ok_fall_time = 0.0;
  realtime down_fall_time = 0.0;

  always @(negedge clk_ok) begin
    edges_at_ok_fall = edges();
    ok_fall_time = $realtime;
  end

  always @(negedge down) begin
    edges_at_down_fall = edges();
    down_fall_time = $realtime;
  end

  // an edge inside the cells' own delay is not the cause of the fall
  always @(negedge released) begin
    int edges_before;
    int polls;
    realtime cleared;
    if (clk_ok === 1'b1) begin
      clears++;
      edges_before = edges();
      cleared = $realtime;
      polls = 0;
      while (clk_ok === 1'b1 && polls < 100) begin
        #(CLEAR_LIMIT / 100);
        polls++;
      end
      if (clk_ok === 1'b1) fail($sformatf("clk_ok still high %0.1f ns after the clear", CLEAR_LIMIT));
      else if (edges_at_ok_fall != edges_before && ok_fall_time - cleared > TOL)
        fail("clk_ok fell only after a clk edge");
    end
  end

  // clk_q: whole clk pulses, only while clk_ok is high
  int q_pulses = 0;
  int q_pulse_rise = 0;

  always @(posedge clk_q) begin
    if (clk !== 1'b1 || $realtime - rise_time > TOL) fail("clk_q rose away from a clk rising edge");
    if (ok_at_rise !== 1'b1) fail("clk_q rose with clk_ok low at the clk edge");
    if (down === 1'b1) fail("clk_q rose with down high");
    q_pulse_rise = rises;
  end

  always @(negedge clk_q) begin
    q_pulses++;
    if (clk !== 1'b0 || $realtime - fall_time > TOL) fail("clk_q fell away from a clk falling edge (a runt)");
    else if (q_pulse_rise != rises) fail("clk_q held high over a clk low phase (a stretched pulse)");
  end

  always @(posedge clk) begin
    #(TOL);
    if ((^{clk_ok, clk_q, down}) === 1'bx) fail("clk_ok, clk_q or down unknown");
    else if (ok_at_rise && !clk_q) fail("clk_q missed a pulse with clk_ok high");
    else if (!ok_at_rise && clk_q) fail("clk_q high though clk_ok was low at the clk edge");
  end

  always @(negedge clk) begin
    #(TOL);
    if (clk_q !== 1'b0) fail("clk_q still high after clk fell");
  end

  // down: two falling clk edges after pd, and away at once when pd falls
  int falls_at_pd = 0;
  int downs = 0;

  always @(posedge pd) falls_at_pd = falls;

  always @(posedge down) begin
    downs++;
    if (pd !== 1'b1) fail("down rose with pd low");
    if (clk_ok !== 1'b0 || clk_q !== 1'b0) fail("down rose before clk_ok and clk_q were low");
    if (clk !== 1'b0 || $realtime - fall_time > TOL) fail("down rose away from a falling clk edge");
    if (falls - falls_at_pd != 2)
      fail($sformatf("down rose %0d falling clk edges after pd, expected 2", falls - falls_at_pd));
  end

  always @(negedge clk) begin
    #(TOL);
    if (pd === 1'b1 && falls - falls_at_pd >= 2 && down !== 1'b1) fail("down still low two falling clk edges after pd");
    if (pd === 1'b0 && down !== 1'b0) fail("down high with pd low");
  end

  always @(negedge pd) begin
    int edges_before;
    int polls;
    realtime released_at;
    if (down === 1'b1) begin
      edges_before = edges();
      released_at = $realtime;
      polls = 0;
      while (down === 1'b1 && polls < 100) begin
        #(CLEAR_LIMIT / 100);
        polls++;
      end
      if (down === 1'b1) fail($sformatf("down still high %0.1f ns after pd fell", CLEAR_LIMIT));
      else if (edges_at_down_fall != edges_before && down_fall_time - released_at > TOL)
        fail("down fell only after a clk edge");
    end
  end

  // stimulus
  int expected_ok = 0;
  int expected_clears = 0;
  int expected_downs = 0;

  task automatic light(input logic on);
    sig = on;
  endtask

  task automatic qualify_after_light();
    expect_ok();
    expected_ok++;
    cycles(8);
    random_phase();
  endtask

  task automatic loss_with_stopped_clock(input logic level);
    stop_clock(level);
    #(30.0);
    light(1'b0);
    expected_clears++;
    #(40.0);
    if (clk !== level) fail("clk moved while stopped");
    if (level && clk_q !== 1'b1) fail("clk_q left the clk pulse that was cut by the stop");
    if (!level && clk_q !== 1'b0) fail("clk_q high with clk stopped low");
    start_clock();
    cycles(10);
    random_phase();
    light(1'b1);
    qualify_after_light();
  endtask

  task automatic power_down(input logic sig_follows);
    if (clk_ok === 1'b1) expected_clears++;
    expected_downs++;
    pd = 1'b1;
    cycles(3);
    if (sig_follows) begin
      #(5.0);
      light(1'b0);
    end
    stop_clock(1'b0);
    #(200.0);
    pd = 1'b0;
    #(5.0);
    start_clock();
    cycles(6);
    if (sig_follows) begin
      random_phase();
      light(1'b1);
    end
    qualify_after_light();
  endtask

  realtime offsets[4];

  initial begin
    int index;
    offsets = '{-0.005, -0.002, 0.002, 0.005};

    // power-up: the light is absent and the flops are unknown
    #(0.01);
    sig = 1'b0;
    pd = 1'b0;
    #(1.0);
    start_clock();
    cycles(12);
    random_phase();
    light(1'b1);
    qualify_after_light();

    // light lost with clk stopped high, then low, then running
    loss_with_stopped_clock(1'b1);
    loss_with_stopped_clock(1'b0);
    random_phase();
    light(1'b0);
    expected_clears++;
    cycles(5);
    random_phase();
    light(1'b1);
    qualify_after_light();

    // light found and lost a few ps either side of each clk edge
    light(1'b0);
    expected_clears++;
    for (index = 0; index < 8; index++) begin
      cycles(3);
      near_edge(index < 4, offsets[index % 4]);
      light(1'b1);
      qualify_after_light();
      near_edge(index >= 4, offsets[index % 4]);
      light(1'b0);
      expected_clears++;
      cycles(3);
    end
    random_phase();
    light(1'b1);
    qualify_after_light();

    // light lost with clk running, then dropouts during and after the count
    light(1'b0);
    expected_clears++;
    cycles(2);
    random_phase();
    light(1'b1);
    cycles(N / 2);
    random_phase();
    light(1'b0);
    #(0.7);
    light(1'b1);
    qualify_after_light();
    random_phase();
    light(1'b0);
    #(1.3);
    light(1'b1);
    expected_clears++;
    qualify_after_light();

    // power-down at random phases and a few ps either side of each clk edge
    power_down(1'b1);
    random_phase();
    power_down(1'b0);
    for (index = 0; index < 8; index++) begin
      near_edge(index < 4, offsets[index % 4]);
      power_down(index % 2 == 0);
    end

    // pd released a few ps either side of each clk edge, light present
    for (index = 0; index < 8; index++) begin
      pd = 1'b1;
      expected_clears++;
      expected_downs++;
      cycles(4);
      near_edge(index < 4, offsets[index % 4]);
      pd = 1'b0;
      qualify_after_light();
    end

    // pd with clk stopped: clk_ok clears and down waits for clk edges
    for (index = 0; index < 2; index++) begin
      stop_clock(index == 0);
      pd = 1'b1;
      expected_clears++;
      #(100.0);
      if (down !== 1'b0) fail("down rose with clk stopped");
      if (clk_ok !== 1'b0) fail("clk_ok high in power-down");
      start_clock();
      expected_downs++;
      cycles(4);
      light(1'b0);
      stop_clock(1'b0);
      #(50.0);
      pd = 1'b0;
      start_clock();
      cycles(3);
      random_phase();
      light(1'b1);
      qualify_after_light();
    end

    // pd raised and dropped during the count, too short for down
    light(1'b0);
    expected_clears++;
    cycles(2);
    random_phase();
    light(1'b1);
    cycles(N / 3);
    near_edge(1'b0, 0.2);
    pd = 1'b1;
    #(1.5);
    pd = 1'b0;
    qualify_after_light();

    running = 1'b0;
    #(10.0);

    // every planned event must have been seen and judged
    if (ok_rises != expected_ok) fail($sformatf("clk_ok rose %0d times, expected %0d", ok_rises, expected_ok));
    if (clears != expected_clears) fail($sformatf("%0d clears judged, expected %0d", clears, expected_clears));
    if (downs != expected_downs) fail($sformatf("down rose %0d times, expected %0d", downs, expected_downs));

    $display("cycles = %0d", rises);
    $display("clk_q_pulses = %0d", q_pulses);
    $display("clk_ok_rises = %0d", ok_rises);
    $display("clears = %0d", clears);
    $display("downs = %0d", downs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
