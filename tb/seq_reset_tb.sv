// ============================================================================
// seq_reset_tb.sv: sequencer outputs known after reset from X
// ============================================================================
`timescale 1ns / 1ps

module seq_reset_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------
  // Rising edges at 50 ns and every 100 ns after. The asynchronous resets act
  // at time zero, so outputs they clear are sampled from 1 ns. With enable
  // high the enable synchroniser has no reset at all and is filled by two
  // edges, so bias_en there is sampled from the falling edge at 200 ns.
  localparam real PERIOD      = 100.0;
  localparam real RESET_TIME  = 1.0;
  localparam real FLUSH_TIME  = 200.0;
  localparam int  CYCLES      = 60;

  // --------------------------------------------------------------------------
  // Two copies from X
  // --------------------------------------------------------------------------
  // Flops have no initial values, so Icarus starts every one at X. Inputs
  // start from declaration values, which raise no event at time zero, so a
  // reset that waits for an edge on en is caught. They take the levels that
  // the analog blocks give at power-up, and the copy with enable high is
  // later taken through a whole wake.
  logic clk = 1'b0;
  logic en_high = 1'b1;
  logic en_low  = 1'b0;
  logic bias_ok = 1'b0;
  logic vin_ok  = 1'b0;
  logic ref_ok  = 1'b0;
  logic pg_raw  = 1'b0;
  logic [2:0] outputs_high;
  logic [2:0] outputs_low;

  thrift_rail_seq enabled (
      .clk    (clk),
      .en     (en_high),
      .bias_ok(bias_ok),
      .vin_ok (vin_ok),
      .ref_ok (ref_ok),
      .pg_raw (pg_raw),
      .bias_en(outputs_high[0]),
      .loop_en(outputs_high[1]),
      .pg     (outputs_high[2])
  );

  thrift_rail_seq disabled (
      .clk    (clk),
      .en     (en_low),
      .bias_ok(bias_ok),
      .vin_ok (vin_ok),
      .ref_ok (ref_ok),
      .pg_raw (pg_raw),
      .bias_en(outputs_low[0]),
      .loop_en(outputs_low[1]),
      .pg     (outputs_low[2])
  );

  initial forever #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------
  // Each output is counted once, at the first sample that finds it X or Z.
  int unknowns;
  bit counted[6];

  function automatic string name(int index);
    case (index % 3)
      0:       return "bias_en";
      1:       return "loop_en";
      default: return "pg";
    endcase
  endfunction

  function automatic void sample(int first, logic value, string copy);
    if ($isunknown(value) && !counted[first]) begin
      counted[first] = 1'b1;
      unknowns++;
      $display("UNKNOWN %0.0f ns: %s is %b with en %s", $realtime, name(first), value, copy);
    end
  endfunction

  function automatic void sample_all(bit flushed);
    for (int index = 0; index < 3; index++) begin
      if (index > 0 || flushed) sample(index, outputs_high[index], "high");
      sample(index + 3, outputs_low[index], "low");
    end
  endfunction

  initial begin
    #(RESET_TIME);
    sample_all(1'b0);

    #(FLUSH_TIME - RESET_TIME);
    repeat (CYCLES) begin
      sample_all(1'b1);
      #(PERIOD);
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // bias start, lockout release, reference and pg_raw for the copy with enable high
  initial begin
    #(5 * PERIOD + 13.0);
    bias_ok = 1'b1;
    #(7 * PERIOD);
    vin_ok = 1'b1;
    #(3 * PERIOD);
    ref_ok = 1'b1;
    #(30 * PERIOD);
    pg_raw = 1'b1;
  end

endmodule
