// ============================================================================
// seq_check.sv: self-checking testbench of the sequencer RTL
// ============================================================================
`timescale 1ns / 1ps

module seq_check;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------
  // Times are held as integer picoseconds, so edge arithmetic is exact.
  localparam longint PERIOD      = 100_000;
  localparam longint FIRST_EDGE  = 50_000;
  localparam longint NONE        = -1;

  localparam longint BIAS_START  = 1_000_000;
  localparam longint SLEW        = 2_000_000;
  localparam longint SETTLE      = 2_000_000;
  localparam longint TIMEOUT     = 5_000_000_000;

  // offsets after a rising clock edge
  localparam longint JUST_AFTER  = 1;
  localparam longint MIDDLE      = 23_457;
  localparam longint BEFORE_FALL = 49_999;
  localparam longint AFTER_FALL  = 50_001;
  localparam longint LATE        = 77_777;
  localparam longint JUST_BEFORE = 99_999;

  localparam int BIAS = 0;
  localparam int LOOP = 1;
  localparam int GOOD = 2;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------
  // Inputs start from declaration values, which raise no event at time
  // zero. The low power-up case then also proves that no reset waits for an
  // edge on en.
  logic clk;
  logic en      = 1'b0;
  logic bias_ok = 1'b1;
  logic vin_ok  = 1'b1;
  logic ref_ok  = 1'b1;
  logic pg_raw  = 1'b1;
  logic bias_en;
  logic loop_en;
  logic pg;

  thrift_rail_seq dut (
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

  initial begin
    clk = 1'b0;
    forever #50 clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int     passed;
  int     failed;
  string  scene = "power-up";
  bit     watching;

  function automatic longint now();
    return longint'($realtime * 1000.0);
  endfunction

  function automatic void check(bit condition, string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0d ps [%s] %s", now(), scene, message);
    end
  endfunction

  task automatic report();
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  endtask

  function automatic longint edge_after(longint time_ps, int count);
    longint first;
    if (time_ps < FIRST_EDGE) first = FIRST_EDGE;
    else first = FIRST_EDGE + ((time_ps - FIRST_EDGE) / PERIOD + 1) * PERIOD;
    return first + (count - 1) * PERIOD;
  endfunction

  function automatic longint latest(longint first, longint second, longint third);
    longint result = first;
    if (second > result) result = second;
    if (third > result) result = third;
    return result;
  endfunction

  function automatic logic level(int index);
    case (index)
      BIAS:    return bias_en;
      LOOP:    return loop_en;
      default: return pg;
    endcase
  endfunction

  function automatic string name(int index);
    case (index)
      BIAS:    return "bias_en";
      LOOP:    return "loop_en";
      default: return "pg";
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------
  // The expected waveform is built from input event times. Every output rise
  // must land exactly on its predicted clock edge, and every fall at the very
  // instant of the input change that causes it.
  longint enable_up;
  longint hold_up;
  longint raw_up;
  longint raw_down;
  longint sync_edge;
  longint due           [3];
  longint drop          [3];
  logic   expected      [3];
  longint unknown_until;

  function automatic void plan(int index, bit active, longint rise);
    if (!active) begin
      due[index] = NONE;
      if (expected[index] !== 1'b0) begin
        expected[index] = 1'b0;
        drop[index]     = now();
      end
    end else if (expected[index] === 1'b0) due[index] = rise;
  endfunction

  // Power good counts 8 qualifying edges. An edge qualifies once the
  // synchronised pg_raw and loop_en were both high before it and pg_raw has
  // not dipped since the previous edge.
  function automatic void predict();
    longint loop_edge;
    longint first_count;

    loop_edge   = edge_after(hold_up, 2 + dut.WAIT_CYCLES);
    first_count = latest(edge_after(raw_up, 1), sync_edge + PERIOD, loop_edge + PERIOD);

    plan(BIAS, en, edge_after(enable_up, 2));
    plan(LOOP, en && bias_ok && vin_ok && ref_ok, loop_edge);
    plan(GOOD, en && bias_ok && vin_ok && ref_ok && pg_raw, first_count + 7 * PERIOD);
  endfunction

  function automatic void start_reference();
    enable_up = en ? 0 : NONE;
    hold_up   = (en && bias_ok && vin_ok && ref_ok) ? 0 : NONE;
    raw_up    = pg_raw ? 0 : NONE;
    raw_down  = NONE;
    sync_edge = (en && pg_raw) ? edge_after(0, 2) : NONE;
    for (int index = 0; index < 3; index++) begin
      due[index]      = NONE;
      drop[index]     = NONE;
      expected[index] = 1'b0;
    end

    // Flops start unknown, so bias_en is allowed to stay X up to its own edge.
    unknown_until = en ? edge_after(0, 2) : 0;
    predict();
  endfunction

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------
  function automatic void observe(int index, logic value);
    bit early;

    if (!watching) return;
    early = (index == BIAS) && (now() < unknown_until);

    if (value === 1'b1) begin
      check(due[index] == now(), $sformatf("%s rose, expected at %0d ps", name(index), due[index]));
      due[index]      = NONE;
      expected[index] = 1'b1;
    end else if (value === 1'b0) begin
      if (early) return;
      check(expected[index] === 1'b0 && drop[index] == now(),
            $sformatf("%s fell, expected at %0d ps", name(index),
                      expected[index] === 1'b0 ? drop[index] : NONE));
      expected[index] = 1'b0;
    end else if (!early) check(1'b0, $sformatf("%s went to %b", name(index), value));
  endfunction

  always @(bias_en) observe(BIAS, bias_en);
  always @(loop_en) observe(LOOP, loop_en);
  always @(pg)      observe(GOOD, pg);

  // Levels are compared on the falling clock edge and before every input
  // change. Neither instant coincides with a rising edge, so no race.
  function automatic void audit();
    string problems = "";
    logic  value;

    for (int index = 0; index < 3; index++) begin
      value = level(index);
      if (index == BIAS && now() < unknown_until) begin
        if (value === 1'b1) problems = {problems, " bias_en high before its edge"};
      end else begin
        if ($isunknown(value) || value !== expected[index]) begin
          problems        = {problems, $sformatf(" %s is %b, expected %b", name(index), value,
                                                 expected[index])};
          expected[index] = value;
        end
        if (due[index] != NONE && due[index] < now()) begin
          problems   = {problems, $sformatf(" %s missed its rise at %0d ps", name(index),
                                            due[index])};
          due[index] = NONE;
        end
      end
    end
    check(problems == "", {"outputs:", problems});
  endfunction

  always @(negedge clk) if (watching) audit();

  // The clock gate must pass no edge while enable is low.
  always @(posedge dut.gated_clk)
    if (watching) check(en === 1'b1, "gated clock edge with en low");

  initial begin
    #(TIMEOUT / 1000.0);
    check(1'b0, "testbench timed out");
    report();
  end

  // --------------------------------------------------------------------------
  // Drivers
  // --------------------------------------------------------------------------
  task automatic wait_until(longint time_ps);
    if (time_ps > now()) #((time_ps - now()) / 1000.0);
  endtask

  task automatic wait_for(longint duration);
    wait_until(now() + duration);
  endtask

  task automatic at(int edges, longint offset);
    wait_until(edge_after(now(), edges) + offset);
  endtask

  function automatic longint offset(int index);
    case (index % 6)
      0:       return JUST_AFTER;
      1:       return MIDDLE;
      2:       return BEFORE_FALL;
      3:       return AFTER_FALL;
      4:       return LATE;
      default: return JUST_BEFORE;
    endcase
  endfunction

  task automatic set_enable(logic value);
    audit();
    if (value && !en) begin
      enable_up = now();
      if (bias_ok && vin_ok && ref_ok) hold_up = now();
      if (pg_raw) sync_edge = edge_after(now(), 2);
    end
    if (!value) sync_edge = NONE;
    en = value;
    predict();
  endtask

  task automatic set_bias_ok(logic value);
    audit();
    if (value && !bias_ok && en && vin_ok && ref_ok) hold_up = now();
    bias_ok = value;
    predict();
  endtask

  task automatic set_vin_ok(logic value);
    audit();
    if (value && !vin_ok && en && bias_ok && ref_ok) hold_up = now();
    vin_ok = value;
    predict();
  endtask

  task automatic set_ref_ok(logic value);
    audit();
    if (value && !ref_ok && en && bias_ok && vin_ok) hold_up = now();
    ref_ok = value;
    predict();
  endtask

  // A dip that spans no clock edge is never seen by the synchroniser, so the
  // synchronised level stays high and only the count restarts.
  task automatic set_pg_raw(logic value);
    audit();
    if (value && !pg_raw) begin
      if (en && (sync_edge == NONE || edge_after(raw_down, 1) < now()))
        sync_edge = edge_after(now(), 2);
      raw_up = now();
    end
    if (!value && pg_raw) raw_down = now();
    pg_raw = value;
    predict();
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------
  task automatic bring_up(longint enable_at, longint bias_at, longint good_at);
    at(1, enable_at);
    set_enable(1'b1);
    wait_for(BIAS_START);

    at(1, bias_at);
    set_bias_ok(1'b1);
    wait_for(SLEW);

    at(1, good_at);
    set_pg_raw(1'b1);
    wait_for(SETTLE);
  endtask

  task automatic shut_down(longint enable_at);
    at(1, enable_at);
    set_enable(1'b0);
    wait_for(100_000);
    set_pg_raw(1'b0);
    wait_for(200_000);
    set_bias_ok(1'b0);
    wait_for(1_000_000);
  endtask

  // stop in one phase of the wake-up
  task automatic reach(int phase, longint gap_at);
    int edges = 1;

    at(1, MIDDLE);
    set_enable(1'b1);
    if (phase >= 1) wait_for(BIAS_START);
    if (phase >= 2) begin
      at(1, LATE);
      set_bias_ok(1'b1);
      edges = 3;
    end
    if (phase >= 3) begin
      wait_for(BIAS_START);
      edges = 1;
    end
    if (phase >= 4) begin
      at(1, LATE);
      set_pg_raw(1'b1);
      edges = 5;
    end
    if (phase >= 5) begin
      wait_for(SETTLE);
      edges = 1;
    end
    at(edges, gap_at);
  endtask

  // A gap of 1 us lets the bias and the output collapse. Shorter gaps
  // return before bias_ok falls.
  task automatic enable_gap(longint width);
    longint start = now();

    set_enable(1'b0);
    if (width >= 1_000_000) begin
      wait_for(100_000);
      set_pg_raw(1'b0);
      wait_for(200_000);
      set_bias_ok(1'b0);
    end
    wait_until(start + width);
    set_enable(1'b1);
  endtask

  task automatic complete(longint edge_offset);
    wait_for(BIAS_START);
    if (!bias_ok) begin
      at(1, edge_offset);
      set_bias_ok(1'b1);
      wait_for(SLEW);
    end
    if (!pg_raw) begin
      at(1, edge_offset);
      set_pg_raw(1'b1);
    end
    wait_for(SETTLE);
  endtask

  task automatic good_dip(longint dip_at, longint width);
    at(1, dip_at);
    set_pg_raw(1'b0);
    wait_for(width);
    set_pg_raw(1'b1);
  endtask

  task automatic bias_dip(longint dip_at, longint width);
    at(1, dip_at);
    set_bias_ok(1'b0);
    wait_for(width);
    set_bias_ok(1'b1);
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  initial begin
    string   mode;
    longint  widths [3];

    widths[0] = 50_000;
    widths[1] = 200_000;
    widths[2] = 1_000_000;

    // power-up with stale bias_ok and pg_raw
    if (!$value$plusargs("powerup=%s", mode)) mode = "";
    if (mode == "high") begin
      en      = 1'b1;
      bias_ok = 1'b0;
    end else if (mode != "low") begin
      check(1'b0, "run with +powerup=low or +powerup=high");
      report();
    end

    #0.001;
    start_reference();
    watching = 1'b1;
    audit();
    wait_for(BIAS_START);

    if (mode == "low") begin
      at(1, JUST_AFTER);
      set_enable(1'b1);
    end else begin
      at(1, MIDDLE);
      set_bias_ok(1'b1);
    end
    wait_for(SETTLE);
    shut_down(LATE);

    // wake-up with edges on every side of the clock
    scene = "bring-up";
    for (int index = 0; index < 6; index++) begin
      bring_up(offset(index), offset(index + 2), offset(index + 4));
      shut_down(offset(index + 1));
    end

    // pg follows pg_raw down at once
    scene = "pg_raw fall";
    bring_up(MIDDLE, LATE, AFTER_FALL);
    for (int index = 0; index < 6; index++) begin
      at(1, offset(index));
      set_pg_raw(1'b0);
      wait_for(500_000);
      at(1, offset(index + 3));
      set_pg_raw(1'b1);
      wait_for(1_500_000);
    end

    // short dips with pg high
    scene = "pg_raw dip, pg high";
    good_dip(MIDDLE, 30_000);
    wait_for(1_500_000);
    good_dip(JUST_BEFORE, 2);
    wait_for(1_500_000);
    good_dip(JUST_AFTER, 99_997);
    wait_for(1_500_000);
    good_dip(LATE, 60_000);
    wait_for(1_500_000);
    good_dip(AFTER_FALL, 1_000);
    wait_for(1_500_000);

    // short dips while pg is counting
    scene = "pg_raw dip, counting";
    at(1, MIDDLE);
    set_pg_raw(1'b0);
    wait_for(500_000);
    at(1, LATE);
    set_pg_raw(1'b1);
    at(4, MIDDLE);
    good_dip(MIDDLE, 30_000);
    at(5, 0);
    good_dip(JUST_BEFORE, 2);
    at(6, 0);
    good_dip(BEFORE_FALL, 50_000);
    wait_for(1_500_000);
    shut_down(MIDDLE);

    // pg_raw already high when the loop is released
    scene = "pg_raw early";
    at(1, LATE);
    set_enable(1'b1);
    at(3, JUST_BEFORE);
    set_pg_raw(1'b1);
    wait_for(BIAS_START);
    at(1, AFTER_FALL);
    set_bias_ok(1'b1);
    at(3, MIDDLE);
    good_dip(MIDDLE, 40_000);
    wait_for(SETTLE);
    shut_down(JUST_BEFORE);

    // enable dropped in every phase
    for (int phase = 0; phase < 6; phase++)
      for (int width = 0; width < 3; width++) begin
        scene = $sformatf("en gap %0d ns in phase %0d", widths[width] / 1000, phase);
        reach(phase, offset(3 * phase + width));
        enable_gap(widths[width]);
        complete(offset(phase + width + 1));
        shut_down(offset(phase + 2 * width));
      end

    // enable pulses from power-down
    for (int width = 0; width < 3; width++)
      for (int index = 1; index < 6; index += 2) begin
        scene = $sformatf("en pulse %0d ns", widths[width] / 1000);
        at(1, offset(index + width));
        set_enable(1'b1);
        wait_for(widths[width]);
        set_enable(1'b0);
        wait_for(1_000_000);
      end

    // restart before bias_ok falls, which then falls after the loop is released
    scene = "restart, late bias_ok fall";
    bring_up(JUST_AFTER, MIDDLE, LATE);
    at(1, BEFORE_FALL);
    set_enable(1'b0);
    wait_for(300_000);
    set_enable(1'b1);
    wait_for(900_000);
    set_bias_ok(1'b0);
    wait_for(1_000_000);
    at(1, JUST_BEFORE);
    set_bias_ok(1'b1);
    wait_for(SETTLE);
    shut_down(AFTER_FALL);

    scene = "restart, early bias_ok fall";
    bring_up(LATE, JUST_BEFORE, MIDDLE);
    at(1, JUST_BEFORE);
    set_enable(1'b0);
    wait_for(200_000);
    set_enable(1'b1);
    wait_for(250_000);
    set_bias_ok(1'b0);
    wait_for(1_000_000);
    at(1, JUST_AFTER);
    set_bias_ok(1'b1);
    wait_for(SETTLE);
    shut_down(MIDDLE);

    // bias_ok lost while running
    scene = "bias_ok fall";
    bring_up(AFTER_FALL, JUST_AFTER, BEFORE_FALL);
    for (int index = 0; index < 6; index++) begin
      at(1, offset(index));
      set_bias_ok(1'b0);
      wait_for(800_000);
      at(1, offset(index + 1));
      set_bias_ok(1'b1);
      wait_for(SETTLE);
    end

    scene = "bias_ok dip";
    bias_dip(MIDDLE, 30_000);
    wait_for(SETTLE);
    bias_dip(JUST_BEFORE, 2);
    wait_for(SETTLE);
    at(1, JUST_AFTER);
    set_bias_ok(1'b0);
    wait_for(500_000);
    at(1, MIDDLE);
    set_bias_ok(1'b1);
    at(3, 0);
    bias_dip(LATE, 40_000);
    wait_for(SETTLE);
    shut_down(JUST_AFTER);

    // VIN lockout while running, and with bias_ok already low
    scene = "lockout";
    bring_up(MIDDLE, AFTER_FALL, JUST_BEFORE);
    for (int index = 0; index < 6; index++) begin
      at(1, offset(index));
      set_vin_ok(1'b0);
      wait_for(700_000);
      at(1, offset(index + 2));
      set_vin_ok(1'b1);
      wait_for(SETTLE);
    end
    at(1, BEFORE_FALL);
    set_vin_ok(1'b0);
    wait_for(200_000);
    set_bias_ok(1'b0);
    wait_for(300_000);
    at(1, JUST_AFTER);
    set_vin_ok(1'b1);
    wait_for(400_000);
    at(1, LATE);
    set_bias_ok(1'b1);
    wait_for(SETTLE);
    shut_down(MIDDLE);

    // reference lost while running, and back while vin_ok is still low
    scene = "reference";
    bring_up(LATE, MIDDLE, AFTER_FALL);
    for (int index = 0; index < 6; index++) begin
      at(1, offset(index + 1));
      set_ref_ok(1'b0);
      wait_for(600_000);
      at(1, offset(index + 3));
      set_ref_ok(1'b1);
      wait_for(SETTLE);
    end
    at(1, MIDDLE);
    set_vin_ok(1'b0);
    wait_for(100_000);
    set_ref_ok(1'b0);
    wait_for(300_000);
    at(1, LATE);
    set_ref_ok(1'b1);
    wait_for(200_000);
    at(1, JUST_AFTER);
    set_vin_ok(1'b1);
    wait_for(SETTLE);
    shut_down(LATE);

    scene = "end";
    audit();
    report();
  end

endmodule
