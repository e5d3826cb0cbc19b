// ============================================================================
// thrift_rail_seq.sv: wake-up sequencer and power-good debounce
// ============================================================================
// A precision of 1 ns lets ngspice step back up to 1 ns under d_cosim; a finer
// one turns each rejected analog step into a time reversal error.
`timescale 1ns / 1ns

module thrift_rail_seq #(
    parameter int WAIT_CYCLES = 24,
    parameter int PG_CYCLES   = 8
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic vin_ok,
    input  logic ref_ok,
    input  logic pg_raw,
    output logic bias_en,
    output logic loop_en,
    output logic pg
);

  // --------------------------------------------------------------------------
  // Clock gate
  // --------------------------------------------------------------------------
  // Enable opens the only clock gate, so no flop toggles in power-down.
  logic gated_clk;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(en),
      .GCLK(gated_clk)
  );
`else
  logic gate_open;

  always_latch begin
    if (!clk) gate_open = en;
  end

  assign gated_clk = clk & gate_open;
`endif

  // --------------------------------------------------------------------------
  // Enable synchroniser
  // --------------------------------------------------------------------------
  // Flops reset through this copy rather than the port itself. always_comb
  // runs once at time zero, so an enable already low then still clears them.
  logic       enabled;
  logic [1:0] enable_sync;

  always_comb enabled = en;

  always_ff @(posedge gated_clk or negedge enabled) begin
    if (!enabled) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  assign bias_en = enable_sync[1];

  // --------------------------------------------------------------------------
  // State machine reset
  // --------------------------------------------------------------------------
  // Reset is asserted at once by enable, bias_ok, the VIN lockout or the
  // reference detector low, and released through two flops, so an edge near
  // a clock edge never splits the state. vin_ok compares a VIN tap with
  // VREF, so it means nothing while ref_ok is low.
  logic       ready;
  logic [1:0] ready_sync;
  logic       running;

  always_comb ready = en & bias_ok & vin_ok & ref_ok;

  always_ff @(posedge gated_clk or negedge ready) begin
    if (!ready) ready_sync <= '0;
    else ready_sync <= {ready_sync[0], 1'b1};
  end

  assign running = ready_sync[1];

  // --------------------------------------------------------------------------
  // Loop release
  // --------------------------------------------------------------------------
  // The wait of 24 cycles lets a 5 us VIN edge out of a brown-out finish
  // before the amplifier takes the gate; released mid-edge, the loop lags the
  // rising supply and VOUT overshoots by about 50 mV at ff, 85 C.
  logic [$clog2(WAIT_CYCLES+1)-1:0] wait_count;

  always_ff @(posedge gated_clk or negedge running) begin
    if (!running) begin
      wait_count <= '0;
      loop_en    <= 1'b0;
    end else if (!loop_en) begin
      if (wait_count == WAIT_CYCLES - 1) loop_en <= 1'b1;
      else wait_count <= wait_count + 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Power-good debounce
  // --------------------------------------------------------------------------
  // The count acts on the rising side only. pg_raw low clears it at once, so
  // a dip shorter than a clock period still restarts the count.
  logic [1:0]                      good_sync;
  logic [$clog2(PG_CYCLES+1)-1:0]  good_count;
  logic                            good_clear_n;

  always_ff @(posedge gated_clk or negedge enabled) begin
    if (!enabled) good_sync <= '0;
    else good_sync <= {good_sync[0], pg_raw};
  end

  always_comb good_clear_n = running & pg_raw;

  always_ff @(posedge gated_clk or negedge good_clear_n) begin
    if (!good_clear_n) begin
      good_count <= '0;
      pg         <= 1'b0;
    end else if (!good_sync[1] || !loop_en) begin
      good_count <= '0;
      pg         <= 1'b0;
    end else if (!pg) begin
      if (good_count == PG_CYCLES - 1) pg <= 1'b1;
      else good_count <= good_count + 1'b1;
    end
  end

endmodule
