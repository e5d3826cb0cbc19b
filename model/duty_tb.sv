// ============================================================================
// duty_tb.sv: sleep and wake records of the model
// ============================================================================
`timescale 1ns / 1ps

module duty_tb;

  real  vin   = 1.8;
  real  vref  = 0.6;
  real  iload = 0.0;
  real  gload = 0.0;
  logic clk   = 1'b0;
  logic en    = 1'b0;
  logic clock_on = 1'b0;
  logic bias_en, loop_en, pg, bias_ok, vin_ok, ref_ok, pg_raw;
  real  vout, gate, ivin, charge;

  real  period_us, on_us, rload;
  int   cycles;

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

  // Steps of 2 ns move the wake-up by about 1 ns against the 1 ns steps of the
  // model bench, and halve the time of a record.
  thrift_rail_model #(.STEP_NS(2.0)) analog (
      .vin    (vin),
      .vref   (vref),
      .iload  (iload),
      .gload  (gload),
      .bias_en(bias_en),
      .loop_en(loop_en),
      .bias_ok(bias_ok),
      .vin_ok (vin_ok),
      .ref_ok (ref_ok),
      .pg_raw (pg_raw),
      .vout   (vout),
      .gate   (gate),
      .ivin   (ivin),
      .charge (charge)
  );

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------
  // The 10 MHz clock runs only from 1 us before each enable to 10 us after
  // it falls. With enable low the sequencer's clock gate holds every flop,
  // so the skipped edges change nothing and a record of 1000 cycles at
  // 0.1 % duty stays short.
  initial begin
    forever begin
      wait (clock_on);
      while (clock_on) begin
        #50 clk = 1'b1;
        #50 clk = 1'b0;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Power-good record
  // --------------------------------------------------------------------------
  real  enable_at, rise_min_us = 1e9, rise_max_us = 0.0, false_high_ns = 0.0;
  int   rises = 0;
  real  false_from;

  always @(posedge pg) begin
    real delay_us;
    delay_us = ($realtime - enable_at) * 1e-3;
    rises++;
    if (delay_us < rise_min_us) rise_min_us = delay_us;
    if (delay_us > rise_max_us) rise_max_us = delay_us;
  end

  // pg high with VOUT under 90 % of 1.2 V, sampled at every model step
  always @(vout or pg) begin
    if (pg && vout < 1.08) begin
      if (false_from < 0.0) false_from = $realtime;
    end else if (false_from >= 0.0) begin
      false_high_ns += $realtime - false_from;
      false_from = -1.0;
    end
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------
  initial begin
    string text;
    real   charge_start, start_ns, off_ns;

    false_from = -1.0;
    if (!$value$plusargs("period_us=%s", text) || $sscanf(text, "%f", period_us) != 1)
      $fatal(1, "duty_tb: no valid +period_us");
    if (!$value$plusargs("on_us=%s", text) || $sscanf(text, "%f", on_us) != 1)
      $fatal(1, "duty_tb: no valid +on_us");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "duty_tb: no +cycles");
    if (!$value$plusargs("rload=%s", text) || $sscanf(text, "%f", rload) != 1)
      $fatal(1, "duty_tb: no valid +rload");
    if (!(on_us > 20.0 && period_us > on_us + 20.0 && cycles > 0 && rload > 0.0))
      $fatal(1, "duty_tb: the on-time must exceed 20 us and leave 20 us off in each period");

    #1000;
    charge_start = charge;
    start_ns = $realtime;
    repeat (cycles) begin
      clock_on = 1'b1;
      #1000;
      enable_at = $realtime;
      en    = 1'b1;
      gload = 1.0 / rload;
      #(on_us * 1e3);
      en    = 1'b0;
      gload = 0.0;
      off_ns = (period_us - on_us) * 1e3 - 1000.0;
      #10000 clock_on = 1'b0;
      #(off_ns - 10000.0);
    end

    $display("cycles = %0d", cycles);
    $display("duty_pct = %0.4f", 100.0 * on_us / period_us);
    $display("record_s = %0.6f", ($realtime - start_ns) * 1e-9);
    $display("ivin_avg_ua = %0.5f", 1e6 * (charge - charge_start) / (($realtime - start_ns) * 1e-9));
    $display("pg_rises = %0d", rises);
    $display("pg_rise_min_us = %0.4f", rise_min_us);
    $display("pg_rise_max_us = %0.4f", rise_max_us);
    $display("pg_false_high_ns = %0.3f", false_high_ns);
    $finish;
  end

endmodule
