// ============================================================================
// wake_tb.sv: model wake-up at one load, sequencer running
// ============================================================================
`timescale 1ns / 1ps

module wake_tb;

  real  vin   = 1.8;
  real  vref  = 0.6;
  real  rload = 1200.0;
  real  iload = 0.0;
  real  gload;
  logic clk   = 1'b0;
  logic en    = 1'b0;
  logic bias_en, loop_en, pg, bias_ok, vin_ok, ref_ok, pg_raw;
  real  vout, gate, ivin, charge;
  string trace_file;
  int    trace;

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
      .pg_raw (pg_raw),
      .vout   (vout),
      .gate   (gate),
      .ivin   (ivin),
      .charge (charge)
  );

  // same clock as the transistor bench: first rising edge at 21 ns
  initial begin
    #21;
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  initial begin
    string text;
    if ($value$plusargs("vin=%s", text) && $sscanf(text, "%f", vin) != 1) $fatal(1, "bad +vin");
    if ($value$plusargs("rload=%s", text) && $sscanf(text, "%f", rload) != 1) $fatal(1, "bad +rload");
    if (!(rload > 0.0)) $fatal(1, "+rload must be positive");
    gload = 1.0 / rload;
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "wake_tb: no +trace=FILE given");
    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "wake_tb: cannot write %s", trace_file);
    $fdisplay(trace, "time vout gate en bias_en bias_ok loop_en pg ivin");

    #1000 en = 1'b1;
    repeat (6000) begin
      #5;
      $fdisplay(trace, "%0.4e %0.6f %0.6f %0d %0d %0d %0d %0d %0.6e", $realtime * 1e-9, vout, gate,
                en, bias_en, bias_ok, loop_en, pg, ivin);
    end
    $fclose(trace);
    $finish;
  end

endmodule
