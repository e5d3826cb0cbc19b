// ============================================================================
// seq_tb.sv: sequencer around the analog model, self-checking
// ============================================================================
`timescale 1ns / 1ps

module seq_tb;

  // --------------------------------------------------------------------------
  // Timing and limits
  // --------------------------------------------------------------------------
  localparam real PERIOD       = 100.0;
  localparam real FIRST_EDGE   = 21.0;
  localparam real SETTLE       = 0.001;

  localparam int  SYNC_EDGES   = 2;
  localparam int  WAIT_CYCLES  = 24;
  localparam int  PG_CYCLES    = 8;

  localparam real VOUT_TARGET  = 1.2;
  localparam real VOUT_GOOD    = 1.08;
  localparam real VOUT_PEAK    = 1.236;
  localparam real VOUT_BAND    = 0.024;
  localparam real VOUT_OFF     = 0.01;

  localparam real LOAD_1MA     = 1.0 / 1200.0;
  localparam real WAKE_LIMIT   = 20_000.0;
  localparam real SETTLE_TIME  = 3_000.0;
  localparam real OFF_TIME     = 4_000.0;
  localparam real RUN_LIMIT    = 5_000_000.0;

  localparam int  BIAS    = 0;
  localparam int  LOOP    = 1;
  localparam int  GOOD    = 2;
  localparam int  BIAS_OK = 3;
  localparam int  VIN_OK  = 4;
  localparam int  RAW     = 5;
  localparam int  REF_OK  = 6;

  // --------------------------------------------------------------------------
  // Sequencer and model
  // --------------------------------------------------------------------------
  real  vin   = 1.8;
  real  vref  = 0.6;
  real  iload = 0.0;
  real  gload = 0.0;
  logic clk   = 1'b0;
  logic en;
  logic raw_dip = 1'b0;
  logic bias_en, loop_en, pg, bias_ok, vin_ok, ref_ok, model_pg_raw;
  real  vout, gate, ivin, charge;
  wire  pg_raw;
  wire  hold;

  // Short pg_raw dips are forced here, between the model and the sequencer,
  // because load steps on the model hold pg_raw low for longer than a clock
  // period. The override can only pull pg_raw low.
  assign pg_raw = model_pg_raw & ~raw_dip;
  assign hold   = en & bias_ok & vin_ok & ref_ok;

  thrift_rail_seq sequencer (
      .clk    (clk),
      .en     (en),
      .bias_ok(bias_ok),
      .vin_ok (vin_ok),
      .ref_ok (ref_ok),
      .pg_raw (pg_raw),
      .bias_en(bias_en),
      .loop_en(loop_en),
      .pg     (pg)
  );

  thrift_rail_model analog (
      .vin    (vin),
      .vref   (vref),
      .iload  (iload),
      .gload  (gload),
      .bias_en(bias_en),
      .loop_en(loop_en),
      .bias_ok(bias_ok),
      .vin_ok (vin_ok),
      .ref_ok (ref_ok),
      .pg_raw (model_pg_raw),
      .vout   (vout),
      .gate   (gate),
      .ivin   (ivin),
      .charge (charge)
  );

  // same clock as the transistor bench: first rising edge at 21 ns
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int    checks;
  int    failures;
  string scene = "power-up";
  bit    open_fault[16];
  int    shutdowns;

  function automatic void check(bit condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0.3f ns [%s] %s", $realtime, scene, message);
    end
  endfunction

  // A condition that stays bad is counted once, when it starts.
  function automatic void flag(int slot, bit bad, string message);
    if (bad && !open_fault[slot]) check(1'b0, message);
    open_fault[slot] = bad;
  endfunction

  function automatic logic level(int index);
    case (index)
      BIAS:    return bias_en;
      LOOP:    return loop_en;
      GOOD:    return pg;
      BIAS_OK: return bias_ok;
      VIN_OK:  return vin_ok;
      REF_OK:  return ref_ok;
      default: return pg_raw;
    endcase
  endfunction

  function automatic string name(int index);
    case (index)
      BIAS:    return "bias_en";
      LOOP:    return "loop_en";
      GOOD:    return "pg";
      BIAS_OK: return "bias_ok";
      VIN_OK:  return "vin_ok";
      REF_OK:  return "ref_ok";
      default: return "pg_raw";
    endcase
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // --------------------------------------------------------------------------
  // Clock edges
  // --------------------------------------------------------------------------
  // Edge k (from 1) rises at FIRST_EDGE + (k - 1) * PERIOD. An input change
  // between edges k and k + 1 has index k and is first sampled by edge k + 1.
  function automatic longint edge_index(real time_ns);
    if (time_ns < FIRST_EDGE - 1e-6) return 0;
    return $rtoi((time_ns - FIRST_EDGE) / PERIOD + 1e-6) + 1;
  endfunction

  function automatic bit on_edge(real time_ns);
    longint index = edge_index(time_ns);
    return index > 0 && magnitude(time_ns - FIRST_EDGE - (index - 1) * PERIOD) < 1e-4;
  endfunction

  function automatic longint edges_between(real cause, real effect);
    return edge_index(effect) - edge_index(cause);
  endfunction

  // An input that moves on a rising edge leaves the outcome to the
  // simulator's event order, which no check can judge, so it fails.
  real last_edge  = -1.0;
  real last_input = -1.0;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (last_input == last_edge) check(1'b0, "an input of the sequencer moved on a rising clock edge");
  end

  always @(en or bias_ok or vin_ok or ref_ok or pg_raw) begin
    last_input = $realtime;
    if (last_input == last_edge) check(1'b0, "an input of the sequencer moved on a rising clock edge");
  end

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------
  // Expected outputs, counted in clock edges from the inputs: bias_en on the
  // second edge with en high, loop_en on the 26th edge with en, bias_ok,
  // vin_ok and ref_ok high, pg on the 8th edge in a row that sees pg_raw synchronised
  // high and loop_en high with no pg_raw dip since the edge before. Falls are
  // due at the instant of their cause.
  logic       expect_bias_en = 1'b0;
  logic       expect_loop_en = 1'b0;
  logic       expect_pg      = 1'b0;
  int         enable_edges   = 0;
  int         hold_edges     = 0;
  int         good_edges     = 0;
  logic [1:0] raw_seen       = 2'b00;
  real        unknown_until  = 0.0;

  always @(posedge clk) begin : reference
    bit synced;
    bit loop_before;

    if (en === 1'b1) begin
      synced      = raw_seen[1] === 1'b1;
      loop_before = expect_loop_en === 1'b1;
      raw_seen    = {raw_seen[0], pg_raw};

      enable_edges++;
      if (enable_edges >= SYNC_EDGES) expect_bias_en = 1'b1;

      if (hold === 1'b1) begin
        hold_edges++;
        if (hold_edges >= SYNC_EDGES + WAIT_CYCLES) expect_loop_en = 1'b1;
      end

      if (pg_raw !== 1'b1 || !synced || !loop_before) begin
        good_edges = 0;
        expect_pg  = 1'b0;
      end else if (!expect_pg) begin
        good_edges++;
        if (good_edges == PG_CYCLES) expect_pg = 1'b1;
      end
    end
  end

  always @(en)
    if (en !== 1'b1) begin
      enable_edges   = 0;
      raw_seen       = 2'b00;
      expect_bias_en = 1'b0;
    end

  always @(hold)
    if (hold !== 1'b1) begin
      hold_edges     = 0;
      good_edges     = 0;
      expect_loop_en = 1'b0;
      expect_pg      = 1'b0;
    end

  always @(pg_raw)
    if (pg_raw !== 1'b1) begin
      good_edges = 0;
      expect_pg  = 1'b0;
    end

  // bias_en may stay unknown at power-up until its synchroniser has filled
  function automatic void compare();
    bit bias_wrong = bias_en !== expect_bias_en;
    if ($realtime < unknown_until) bias_wrong = bias_en === 1'b1;
    flag(0, bias_wrong, $sformatf("bias_en is %b, the reference expects %b", bias_en, expect_bias_en));
    flag(1, loop_en !== expect_loop_en,
         $sformatf("loop_en is %b, the reference expects %b", loop_en, expect_loop_en));
    flag(2, pg !== expect_pg, $sformatf("pg is %b, the reference expects %b", pg, expect_pg));
  endfunction

  always begin
    @(bias_en or loop_en or pg or expect_bias_en or expect_loop_en or expect_pg);
    #(SETTLE);
    compare();
  end

  always @(negedge clk) compare();

  // --------------------------------------------------------------------------
  // Continuous checks
  // --------------------------------------------------------------------------
  always begin
    @(en or bias_ok or vin_ok or ref_ok or bias_en or loop_en or pg);
    #(SETTLE);
    flag(3, loop_en === 1'b1 && hold !== 1'b1,
         $sformatf("loop_en high with en %b, bias_ok %b, vin_ok %b, ref_ok %b", en, bias_ok, vin_ok,
                   ref_ok));
    flag(4, bias_en === 1'b1 && en !== 1'b1, "bias_en high with en low");
    flag(5, pg === 1'b1 && loop_en !== 1'b1, "pg high with loop_en low");
  end

  always begin
    @(vout or pg);
    #(SETTLE);
    flag(6, pg === 1'b1 && vout < VOUT_GOOD,
         $sformatf("pg high with VOUT at %0.4f V, below 90 %% of 1.2 V", vout));
    flag(7, vout > VOUT_PEAK, $sformatf("VOUT at %0.4f V, above 1.236 V", vout));
  end

  // no flop may toggle in power-down
  always @(posedge sequencer.gated_clk) flag(8, en !== 1'b1, "gated clock edge with en low");

  // --------------------------------------------------------------------------
  // Event record
  // --------------------------------------------------------------------------
  real enable_rise  = 0.0;
  real hold_rise    = 0.0;
  real raw_rise     = 0.0;
  real raw_fall     = 0.0;
  real vin_ok_fall  = 0.0;
  real ref_ok_fall  = 0.0;
  real rise_time[3] = '{0.0, 0.0, 0.0};
  real fall_time[3] = '{0.0, 0.0, 0.0};
  int  rises[3]     = '{0, 0, 0};
  int  falls[3]     = '{0, 0, 0};

  always @(posedge en) enable_rise = $realtime;
  always @(posedge hold) hold_rise = $realtime;
  always @(posedge pg_raw) raw_rise = $realtime;
  always @(negedge pg_raw) raw_fall = $realtime;
  always @(negedge vin_ok) vin_ok_fall = $realtime;
  always @(negedge ref_ok) ref_ok_fall = $realtime;

  function automatic void note(int index, logic value);
    if (value === 1'b1) begin
      rise_time[index] = $realtime;
      rises[index]++;
      check(on_edge($realtime), $sformatf("%s rose off a rising clock edge", name(index)));
    end else if (value === 1'b0) begin
      fall_time[index] = $realtime;
      falls[index]++;
    end
  endfunction

  always @(bias_en) note(BIAS, bias_en);
  always @(loop_en) note(LOOP, loop_en);
  always @(pg) note(GOOD, pg);

  function automatic void mark();
    foreach (rises[index]) begin
      rises[index] = 0;
      falls[index] = 0;
    end
  endfunction

  initial begin
    #(RUN_LIMIT);
    $fatal(1, "seq_tb: the run did not end within %0.0f us", RUN_LIMIT / 1000.0);
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------
  // offsets after a rising edge, on both clock phases
  function automatic real offset(int index);
    case (index % 6)
      0:       return 13.7;
      1:       return 37.3;
      2:       return 49.1;
      3:       return 52.9;
      4:       return 71.9;
      default: return 96.1;
    endcase
  endfunction

  task automatic align(int edges, real delay);
    repeat (edges) @(posedge clk);
    #(delay);
  endtask

  task automatic to_edge(longint index, real delay);
    while (edge_index($realtime) < index) @(posedge clk);
    #(delay);
  endtask

  // A wait that times out is a failed check, so the run goes on to the end.
  task automatic await(int index, real limit, output bit seen);
    real start = $realtime;
    seen = level(index) === 1'b1;
    while (!seen && $realtime - start < limit) begin
      #1;
      seen = level(index) === 1'b1;
    end
    check(seen, $sformatf("%s did not rise within %0.1f us", name(index), limit / 1000.0));
  endtask

  // A scene that cannot reach its starting point tests nothing, so that is
  // a failure too. The scene still runs to its end.
  function automatic void require(bit condition, string message);
    check(condition, {"scene not reached: ", message});
  endfunction

  task automatic ramp_vin(real target, real duration);
    real start = vin;
    int  steps = $rtoi(duration / 10.0);
    for (int step = 1; step <= steps; step++) begin
      #(duration / steps);
      vin = start + (target - start) * step / steps;
    end
  endtask

  task automatic ramp_load(real target, real duration);
    real start = iload;
    for (int step = 1; step <= 100; step++) begin
      #(duration / 100.0);
      iload = start + (target - start) * step / 100.0;
    end
  endtask

  task automatic ramp_vref(real target, real duration);
    real start = vref;
    int  steps = $rtoi(duration / 10.0);
    for (int step = 1; step <= steps; step++) begin
      #(duration / steps);
      vref = start + (target - start) * step / steps;
    end
  endtask

  task automatic raise_enable();
    mark();
    en = 1'b1;
  endtask

  task automatic drop_enable();
    en = 1'b0;
    #(SETTLE);
    check(bias_en === 1'b0 && loop_en === 1'b0 && pg === 1'b0,
          $sformatf("bias_en %b, loop_en %b, pg %b did not all fall at once with en", bias_en,
                    loop_en, pg));
  endtask

  task automatic shut_down();
    shutdowns++;
    align(1, offset(shutdowns));
    drop_enable();
    #(OFF_TIME);
    check(vout < VOUT_OFF, $sformatf("VOUT at %0.4f V after %0.0f us with en low", vout,
                                     OFF_TIME / 1000.0));
  endtask

  // Waits for pg and checks every rise of the wake against its cause, then
  // VOUT once it has settled.
  task automatic check_wake(bit enabled_here);
    bit     seen;
    longint due;

    await(GOOD, WAKE_LIMIT, seen);
    if (!seen) return;

    if (enabled_here)
      check(rises[BIAS] == 1 && edges_between(enable_rise, rise_time[BIAS]) == SYNC_EDGES,
            $sformatf("bias_en rose %0d times, %0d edges after en, expected once after %0d",
                      rises[BIAS], edges_between(enable_rise, rise_time[BIAS]), SYNC_EDGES));
    check(edges_between(hold_rise, rise_time[LOOP]) == SYNC_EDGES + WAIT_CYCLES,
          $sformatf("loop_en rose %0d edges after en, bias_ok, vin_ok and ref_ok were all high, expected %0d",
                    edges_between(hold_rise, rise_time[LOOP]), SYNC_EDGES + WAIT_CYCLES));

    due = edge_index(raw_rise) + SYNC_EDGES + PG_CYCLES;
    if (edge_index(rise_time[LOOP]) + PG_CYCLES > due) due = edge_index(rise_time[LOOP]) + PG_CYCLES;
    check(edge_index(rise_time[GOOD]) == due,
          $sformatf("pg rose on edge %0d, expected %0d (pg_raw on %0d, loop_en on %0d)",
                    edge_index(rise_time[GOOD]), due, edge_index(raw_rise),
                    edge_index(rise_time[LOOP])));

    check(rises[LOOP] == 1 && rises[GOOD] == 1 && falls[BIAS] + falls[LOOP] + falls[GOOD] == 0,
          $sformatf("not a clean wake: loop_en rose %0d times, pg %0d times, %0d falls", rises[LOOP],
                    rises[GOOD], falls[BIAS] + falls[LOOP] + falls[GOOD]));

    #(SETTLE_TIME);
    check(magnitude(vout - VOUT_TARGET) <= VOUT_BAND,
          $sformatf("VOUT at %0.4f V %0.0f us after pg, outside 1.2 V +- 2 %%", vout,
                    SETTLE_TIME / 1000.0));
  endtask

  // Holds pg_raw low for the width from now, and returns the edge on which
  // pg is due: the 8th edge after the dip when no edge sampled it, else the
  // 10th, because the synchroniser must fill again.
  task automatic dip(real width, output longint due);
    real    start = $realtime;
    longint ended;

    require(model_pg_raw === 1'b1, "pg_raw from the model is low before a dip");
    raw_dip = 1'b1;
    #(SETTLE);
    check(pg === 1'b0, "pg did not fall at once with pg_raw");
    #(width - SETTLE);
    raw_dip = 1'b0;

    ended = edge_index($realtime);
    due   = ended + (ended == edge_index(start) ? PG_CYCLES : SYNC_EDGES + PG_CYCLES);
  endtask

  task automatic expect_good(longint due);
    bit seen;
    await(GOOD, WAKE_LIMIT, seen);
    if (seen)
      check(edge_index(rise_time[GOOD]) == due,
            $sformatf("pg rose on edge %0d, expected %0d", edge_index(rise_time[GOOD]), due));
  endtask

  // --------------------------------------------------------------------------
  // Scenes
  // --------------------------------------------------------------------------
  function automatic string phase_name(int phase);
    case (phase)
      0:       return "in the enable synchroniser";
      1:       return "before bias_ok";
      2:       return "before vin_ok";
      3:       return "in the wait";
      4:       return "in the slew";
      5:       return "while pg counts";
      default: return "with pg high";
    endcase
  endfunction

  task automatic reach(int phase, real delay);
    bit seen;
    case (phase)
      0: begin
        align(1, delay);
        require(bias_en !== 1'b1, "bias_en already high");
      end
      // bias_ok follows bias_en by 80 ns
      1: begin
        await(BIAS, WAKE_LIMIT, seen);
        #(30.3);
        require(bias_ok === 1'b0, "bias_ok already high");
      end
      2: begin
        await(BIAS_OK, WAKE_LIMIT, seen);
        align(2, delay);
        require(vin_ok === 1'b0, "vin_ok already high");
      end
      3: begin
        await(VIN_OK, WAKE_LIMIT, seen);
        align(10, delay);
        require(loop_en === 1'b0, "loop_en already high");
      end
      4: begin
        await(LOOP, WAKE_LIMIT, seen);
        align(5, delay);
        require(pg_raw === 1'b0, "pg_raw already high");
      end
      5: begin
        await(RAW, WAKE_LIMIT, seen);
        align(5, delay);
        require(pg === 1'b0, "pg already high");
      end
      default: begin
        await(GOOD, WAKE_LIMIT, seen);
        align(10, delay);
      end
    endcase
  endtask

  task automatic power_up(string mode);
    scene = $sformatf("power-up with en high, VIN %s", mode);
    #(SETTLE);
    check(loop_en === 1'b0 && pg === 1'b0,
          $sformatf("loop_en %b, pg %b right after power-up", loop_en, pg));
    mark();
    if (mode == "ramp") ramp_vin(1.8, 10_000.0);
    check_wake(1'b1);
    shut_down();
  endtask

  task automatic enable_pulses();
    real widths[4] = '{50.0, 150.0, 400.0, 1000.0};
    foreach (widths[index]) begin
      scene = $sformatf("en pulse of %0.0f ns from power-down", widths[index]);
      align(1, offset(index));
      raise_enable();
      #(widths[index]);
      drop_enable();
      #(2000.0);
      align(1, offset(index + 3));
      raise_enable();
      check_wake(1'b1);
      shut_down();
    end
  endtask

  task automatic enable_gaps();
    real widths[3] = '{50.0, 200.0, 1000.0};
    for (int phase = 0; phase < 7; phase++)
      foreach (widths[index]) begin
        scene = $sformatf("en low for %0.0f ns %s", widths[index], phase_name(phase));
        align(1, offset(phase + index));
        raise_enable();
        reach(phase, offset(phase + 2 * index + 1));
        drop_enable();
        #(widths[index] - SETTLE);
        raise_enable();
        check_wake(1'b1);
        shut_down();
      end
  endtask

  task automatic quick_restarts();
    real widths[2] = '{100.0, 300.0};
    for (int load = 0; load < 2; load++)
      foreach (widths[index]) begin
        scene = $sformatf("en low for %0.0f ns after a wake, VOUT not discharged, %0d mA",
                          widths[index], load);
        gload = load * LOAD_1MA;
        align(1, offset(index));
        raise_enable();
        check_wake(1'b1);
        align(1, offset(index + load + 2));
        drop_enable();
        #(widths[index] - SETTLE);
        require(vout > 0.1, "VOUT has discharged before the restart");
        raise_enable();
        check_wake(1'b1);
        shut_down();
      end
    gload = LOAD_1MA;
  endtask

  task automatic lockouts_in_wait();
    bit  seen;
    real released;

    scene = "VIN down to 1.40 V in the wait";
    align(1, offset(1));
    raise_enable();
    await(VIN_OK, WAKE_LIMIT, seen);
    align(8, offset(2));
    ramp_vin(1.40, 200.0);
    require(rises[LOOP] == 0, "loop_en rose before the lockout");
    check(vin_ok === 1'b0, "vin_ok still high at a VIN of 1.40 V");
    #(1000.0);
    mark();
    ramp_vin(1.8, 200.0);
    check_wake(1'b0);
    shut_down();

    scene = "VIN down to 1.53 V in the wait, inside the lockout's hysteresis";
    align(1, offset(4));
    raise_enable();
    await(VIN_OK, WAKE_LIMIT, seen);
    released = hold_rise;
    align(8, offset(5));
    ramp_vin(1.53, 200.0);
    #(500.0);
    ramp_vin(1.8, 200.0);
    check(hold_rise == released, "vin_ok fell at a VIN of 1.53 V");
    check_wake(1'b1);
    shut_down();

    // Starts falling at bias_ok, so vin_ok rises on the way down and the
    // 1.51 V lockout hits about 1.2 us into the wait of 2.6 us.
    scene = "brown-out to 1.0 V with 5 us edges, from the wait";
    align(1, offset(0));
    raise_enable();
    await(BIAS_OK, WAKE_LIMIT, seen);
    fork
      ramp_vin(1.0, 5000.0);
      begin
        await(VIN_OK, WAKE_LIMIT, seen);
        while (vin_ok === 1'b1) #1;
        require(rises[LOOP] == 0, "loop_en rose before the lockout");
      end
    join
    #(5000.0);
    mark();
    ramp_vin(1.8, 5000.0);
    check_wake(1'b0);
    shut_down();
  endtask

  task automatic brownouts_with_good();
    real depths[2] = '{1.0, 1.45};
    real edges[2]  = '{5000.0, 1000.0};
    foreach (depths[index]) begin
      scene = $sformatf("brown-out to %0.2f V with %0.0f us edges, pg high", depths[index],
                        edges[index] / 1000.0);
      align(1, offset(index));
      raise_enable();
      check_wake(1'b1);
      mark();
      ramp_vin(depths[index], edges[index]);
      check(falls[LOOP] == 1 && fall_time[LOOP] == vin_ok_fall,
            "loop_en did not fall at once with vin_ok");
      check(falls[GOOD] == 1 && fall_time[GOOD] == vin_ok_fall,
            "pg did not fall at once with vin_ok");
      check(falls[BIAS] == 0, "bias_en fell in a brown-out with en high");
      #(2000.0);
      mark();
      ramp_vin(1.8, edges[index]);
      check_wake(1'b0);
      shut_down();
    end
  endtask

  // With VREF absent the lockout reads VIN as good, so only ref_ok may hold
  // the loop off. The reference then arrives in 10 us.
  task automatic late_reference();
    bit seen;

    scene = "VREF at 0 V at enable, arriving 30 us later in 10 us";
    vref = 0.0;
    align(1, offset(4));
    raise_enable();
    await(VIN_OK, WAKE_LIMIT, seen);
    require(ref_ok === 1'b0, "ref_ok high with VREF at 0 V");
    #(30_000.0);
    check(rises[LOOP] == 0 && rises[GOOD] == 0, "loop_en or pg rose with VREF at 0 V");
    ramp_vref(0.6, 10_000.0);
    check_wake(1'b1);
    shut_down();
  endtask

  // VREF stepped to 0 V in each phase of a wake: loop_en and pg must fall at
  // the instant ref_ok falls, and a clean wake follows its return.
  task automatic lost_reference();
    for (int phase = 3; phase < 7; phase++) begin
      scene = $sformatf("VREF lost for 1 us %s", phase_name(phase));
      align(1, offset(phase));
      raise_enable();
      reach(phase, offset(phase + 1));
      mark();
      vref = 0.0;
      #(1000.0);
      check(ref_ok === 1'b0, "ref_ok still high 1 us after VREF fell to 0 V");
      check(loop_en === 1'b0 && pg === 1'b0, "loop_en or pg still high 1 us after VREF fell");
      if (falls[LOOP] > 0)
        check(fall_time[LOOP] == ref_ok_fall, "loop_en did not fall at once with ref_ok");
      if (falls[GOOD] > 0)
        check(fall_time[GOOD] == ref_ok_fall, "pg did not fall at once with ref_ok");
      check(falls[BIAS] == 0, "bias_en fell with VREF lost and en high");
      mark();
      ramp_vref(0.6, 1000.0);
      check_wake(1'b0);
      shut_down();
    end
  endtask

  task automatic good_dips();
    real    starts[5] = '{23.7, 97.9, 61.3, 40.3, 15.3};
    real    widths[5] = '{30.0, 2.0, 60.0, 150.0, 600.0};
    longint due;

    scene = "pg_raw dips with pg high";
    align(1, offset(2));
    raise_enable();
    check_wake(1'b1);
    foreach (widths[index]) begin
      scene = $sformatf("pg_raw dip of %0.0f ns at %0.1f ns after an edge, pg high", widths[index],
                        starts[index]);
      align(3, starts[index]);
      require(pg === 1'b1, "pg low before the dip");
      dip(widths[index], due);
      expect_good(due);
    end

    // A dip while pg counts must restart the count, even in the last period.
    scene = "pg_raw dips while pg counts";
    align(3, 40.3);
    dip(500.0, due);
    to_edge(due - 4, 23.7);
    dip(30.0, due);
    to_edge(due - 1, 97.9);
    dip(2.0, due);
    expect_good(due);
    #(SETTLE_TIME);
    shut_down();
  endtask

  task automatic load_dip();
    scene = "load step of 0 to 2 mA in 1 us, pg high";
    gload = 0.0;
    align(1, offset(3));
    raise_enable();
    check_wake(1'b1);
    mark();
    ramp_load(2e-3, 1000.0);
    #(2000.0);
    check(falls[GOOD] == 1 && fall_time[GOOD] == raw_fall, "pg did not fall at once with pg_raw");
    check(raw_rise > raw_fall && edges_between(raw_fall, raw_rise) >= 1,
          "the load step made no pg_raw dip that a clock edge saw");
    check(rises[GOOD] == 1 && edges_between(raw_rise, rise_time[GOOD]) == SYNC_EDGES + PG_CYCLES,
          $sformatf("pg rose %0d edges after pg_raw, expected %0d", edges_between(raw_rise,
                    rise_time[GOOD]), SYNC_EDGES + PG_CYCLES));
    ramp_load(0.0, 10_000.0);
    #(SETTLE_TIME);
    shut_down();
    gload = LOAD_1MA;
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // en is driven high at time zero from unknown, with every flop of the
  // sequencer unknown too.
  initial begin
    string mode;

    if (!$value$plusargs("powerup=%s", mode)) $fatal(1, "seq_tb: no +powerup=steady|ramp given");
    if (mode != "steady" && mode != "ramp") $fatal(1, "seq_tb: unknown +powerup=%s", mode);
    if (mode == "ramp") vin = 0.0;
    gload         = LOAD_1MA;
    en            = 1'b1;
    unknown_until = FIRST_EDGE + (SYNC_EDGES - 1) * PERIOD + SETTLE;

    power_up(mode);
    enable_pulses();
    enable_gaps();
    quick_restarts();
    lockouts_in_wait();
    brownouts_with_good();
    late_reference();
    lost_reference();
    good_dips();
    load_dip();

    scene = "end";
    compare();
    $display("seq_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
