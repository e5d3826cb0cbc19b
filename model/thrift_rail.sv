// ============================================================================
// thrift_rail.sv: real-number model of the LDO's analog blocks
// ============================================================================
`timescale 1ns / 1ps

module thrift_rail_model #(
    parameter real STEP_NS     = 1.0,
    parameter real OFF_STEP_NS = 20.0
) (
    input  real  vin,
    input  real  vref,
    input  real  iload,
    input  real  gload,
    input  logic bias_en,
    input  logic loop_en,
    output logic bias_ok,
    output logic vin_ok,
    output logic ref_ok,
    output logic pg_raw,
    output real  vout,
    output real  gate,
    output real  ivin,
    output real  charge
);

  // --------------------------------------------------------------------------
  // Parameters from the block runs
  // --------------------------------------------------------------------------
  localparam int COUNT = 27;
  localparam real VREF_NOMINAL = 0.6;

  real value[COUNT];

  real bias_start_s, i_bias_a, i_ea_a, i_cmp_a, i_off_a;
  real ea_gm_s, ea_sink_hi_a, ea_sink_lo_a, ea_source_a, ea_vhi_v, ea_vlo_v;
  real pass_k_a_v2, pass_vth_v, pass_lambda_v, pass_nut_v, pass_cg_f, pass_cgd_f, pass_rpd_ohm;
  real cc_f, rz_ohm, cout_f, div_r_ohm, div_fb, div_pg, pg_delay_s, lockout_start_s, ref_delay_s;
  real pg_rise_v, pg_fall_v, uvlo_rise_v, uvlo_fall_v, ref_rise_v, ref_fall_v;

  function automatic string name_of(input int slot);
    case (slot)
      0 : return "bias_start_s";
      1 : return "i_bias_a";
      2 : return "i_ea_a";
      3 : return "i_cmp_a";
      4 : return "i_off_a";
      5 : return "ea_gm_s";
      6 : return "ea_sink_hi_a";
      7 : return "ea_sink_lo_a";
      8 : return "ea_source_a";
      9 : return "ea_vhi_v";
      10: return "ea_vlo_v";
      11: return "pass_k_a_v2";
      12: return "pass_vth_v";
      13: return "pass_lambda_v";
      14: return "pass_nut_v";
      15: return "pass_cg_f";
      16: return "pass_cgd_f";
      17: return "pass_rpd_ohm";
      18: return "cc_f";
      19: return "rz_ohm";
      20: return "cout_f";
      21: return "div_r_ohm";
      22: return "div_fb";
      23: return "div_pg";
      24: return "pg_delay_s";
      25: return "lockout_start_s";
      26: return "ref_delay_s";
      default: return "";
    endcase
  endfunction

  function automatic int slot_of(input string key);
    for (int i = 0; i < COUNT; i++) if (name_of(i) == key) return i;
    return -1;
  endfunction

  // A missing key, an unknown key, a repeated key or a value that is not a
  // number stops the run, so a bad file never gives a plausible wake-up.
  task automatic load_parameters;
    string file, line, key, extra;
    int    fd, count, seen[COUNT], line_number, position;
    real   number;
    bit    threshold_seen[6];

    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file);

    foreach (seen[i]) seen[i] = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      extra = "";
      count = $sscanf(line, "%s %f %s", key, number, extra);
      if (count != 2 || number != number)
        $fatal(1, "model: %s line %0d is not 'name value': %s", file, line_number, line);
      if (key == "pg_rise_v") begin
        pg_rise_v = number;
        threshold_seen[0] = 1;
      end else if (key == "pg_fall_v") begin
        pg_fall_v = number;
        threshold_seen[1] = 1;
      end else if (key == "uvlo_rise_v") begin
        uvlo_rise_v = number;
        threshold_seen[2] = 1;
      end else if (key == "uvlo_fall_v") begin
        uvlo_fall_v = number;
        threshold_seen[3] = 1;
      end else if (key == "ref_rise_v") begin
        ref_rise_v = number;
        threshold_seen[4] = 1;
      end else if (key == "ref_fall_v") begin
        ref_fall_v = number;
        threshold_seen[5] = 1;
      end else begin
        position = slot_of(key);
        if (position < 0) $fatal(1, "model: %s line %0d: unknown name %s", file, line_number, key);
        if (seen[position]) $fatal(1, "model: %s line %0d: %s given twice", file, line_number, key);
        if (!(number > 0.0)) $fatal(1, "model: %s line %0d: %s must be positive", file, line_number, key);
        value[position] = number;
        seen[position]  = 1;
      end
    end
    $fclose(fd);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "model: %s has no %s", file, name_of(i));
    foreach (threshold_seen[i])
      if (!threshold_seen[i])
        $fatal(1, "model: %s lacks a power-good, lockout or reference threshold", file);
    if (uvlo_fall_v >= uvlo_rise_v) $fatal(1, "model: lockout falling point not below rising point");
    if (ref_fall_v >= ref_rise_v) $fatal(1, "model: reference falling point not below rising point");

    bias_start_s  = value[0];
    i_bias_a      = value[1];
    i_ea_a        = value[2];
    i_cmp_a       = value[3];
    i_off_a       = value[4];
    ea_gm_s       = value[5];
    ea_sink_hi_a  = value[6];
    ea_sink_lo_a  = value[7];
    ea_source_a   = value[8];
    ea_vhi_v      = value[9];
    ea_vlo_v      = value[10];
    pass_k_a_v2   = value[11];
    pass_vth_v    = value[12];
    pass_lambda_v = value[13];
    pass_nut_v    = value[14];
    pass_cg_f     = value[15];
    pass_cgd_f    = value[16];
    pass_rpd_ohm  = value[17];
    cc_f          = value[18];
    rz_ohm        = value[19];
    cout_f        = value[20];
    div_r_ohm     = value[21];
    div_fb        = value[22];
    div_pg        = value[23];
    pg_delay_s    = value[24];
    lockout_start_s = value[25];
    ref_delay_s   = value[26];
  endtask

  // --------------------------------------------------------------------------
  // Enables
  // --------------------------------------------------------------------------
  // An unknown enable counts as low: the gate clamp and the VOUT pull-down of
  // an unreleased loop hold the pass device off.
  logic bias_on, loop_on;

  always_comb bias_on = (bias_en === 1'b1);
  always_comb loop_on = (loop_en === 1'b1);

  // --------------------------------------------------------------------------
  // Block equations
  // --------------------------------------------------------------------------
  // amplifier output current into the gate: gm(vref - vfb), limited by the
  // sink available at this gate voltage and by the source
  function automatic real amplifier_current(input real vfb, input real vg);
    real drive, sink, share;
    drive = ea_gm_s * (vref - vfb);
    share = (vg - ea_vlo_v) / (ea_vhi_v - ea_vlo_v);
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    sink  = ea_sink_lo_a + share * (ea_sink_hi_a - ea_sink_lo_a);
    if (drive > 0.0) return -sink * tanh(drive / sink);
    return ea_source_a * tanh(-drive / ea_source_a);
  endfunction

  // pass device: square law on a smoothed overdrive, triode below Vsd = Veff
  function automatic real pass_current(input real vsg, input real vsd);
    real nut, overdrive, k;
    if (vsd <= 0.0) return 0.0;
    nut       = pass_nut_v;
    k         = pass_k_a_v2;
    overdrive = 2.0 * nut * softplus((vsg - pass_vth_v) / (2.0 * nut));
    if (vsd >= overdrive) return 0.5 * k * overdrive * overdrive * (1.0 + pass_lambda_v * (vsd - overdrive));
    return k * (overdrive * vsd - 0.5 * vsd * vsd);
  endfunction

  function automatic real softplus(input real x);
    if (x > 30.0) return x;
    return $ln(1.0 + $exp(x));
  endfunction

  function automatic real tanh(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // --------------------------------------------------------------------------
  // Loop state
  // --------------------------------------------------------------------------
  // Nodes: gate (Cg to the rails, Cgd to vout), the Miller branch (Rz in
  // series with Cc, vmiller across Cc) and vout (Cout, divider, load).
  real vmiller;

  task automatic slopes(input real vg, input real vo, input real vc,
                        output real dvg, output real dvo, output real dvc);
    real i_ea, i_miller, i_out, c_g, c_gd, c_o, det;

    i_miller = (vg - vo - vc) / rz_ohm;
    i_out    = pass_current(vin - vg, vin - vo) - iload - gload * vo - vo / div_r_ohm;
    if (!loop_on) i_out -= vo / pass_rpd_ohm;
    i_ea = (loop_on && bias_ok) ? amplifier_current(vo * div_fb, vg) : 0.0;

    c_g  = pass_cg_f;
    c_gd = pass_cgd_f;
    c_o  = cout_f;
    dvc  = i_miller / cc_f;

    // gate held at VIN by the clamp while the loop is off
    if (!loop_on) begin
      dvg = 0.0;
      dvo = (i_out + i_miller) / (c_o + c_gd);
      return;
    end

    // (c_g + c_gd) dvg - c_gd dvo = i_ea - i_miller
    // -c_gd dvg + (c_o + c_gd) dvo = i_out + i_miller
    det = (c_g + c_gd) * (c_o + c_gd) - c_gd * c_gd;
    dvg = ((i_ea - i_miller) * (c_o + c_gd) + c_gd * (i_out + i_miller)) / det;
    dvo = ((c_g + c_gd) * (i_out + i_miller) + c_gd * (i_ea - i_miller)) / det;
  endtask

  function automatic real supply_current(input real vg, input real vo);
    if (!bias_on) return i_off_a + pass_current(vin - vg, vin - vo);
    return i_bias_a + i_ea_a + i_cmp_a + pass_current(vin - vg, vin - vo);
  endfunction

  // --------------------------------------------------------------------------
  // Bias start
  // --------------------------------------------------------------------------
  always @(posedge bias_en) begin : bias_start
    #(bias_start_s * 1e9);
    if (bias_en) bias_ok = 1'b1;
  end

  always @(negedge bias_en) begin
    disable bias_start;
    bias_ok = 1'b0;
  end

  // --------------------------------------------------------------------------
  // VIN lockout
  // --------------------------------------------------------------------------
  // The lockout comparator runs on the bias block, so vin_ok waits for its
  // own start after bias_en. Its VIN tap is compared with VREF, so both
  // thresholds scale with VREF and an absent reference reads as a good VIN.
  logic lockout_ready = 1'b0;
  logic vin_high      = 1'b0;

  always @(posedge bias_en) begin : lockout_start
    #(lockout_start_s * 1e9);
    if (bias_en) lockout_ready = 1'b1;
  end

  always @(negedge bias_en) begin
    disable lockout_start;
    lockout_ready = 1'b0;
  end

  always @(vin or vref) begin
    if (vin * VREF_NOMINAL >= uvlo_rise_v * vref) vin_high = 1'b1;
    else if (vin * VREF_NOMINAL < uvlo_fall_v * vref) vin_high = 1'b0;
  end

  always_comb vin_ok = lockout_ready & vin_high;

  // --------------------------------------------------------------------------
  // Reference detector
  // --------------------------------------------------------------------------
  // Runs on the comparator's bias like the lockout. Its fall through the
  // detector's delay is what clears pg when VREF is lost.
  logic vref_high = 1'b0;

  always @(vref) begin
    if (vref >= ref_rise_v) vref_high = 1'b1;
    else if (vref < ref_fall_v) vref_high = 1'b0;
  end

  always @(negedge vref_high) begin : reference_fall
    #(ref_delay_s * 1e9);
    ref_ok = 1'b0;
  end

  always @(posedge vref_high or posedge lockout_ready) begin
    disable reference_fall;
    ref_ok = lockout_ready & vref_high;
  end

  always @(negedge lockout_ready) begin
    disable reference_fall;
    ref_ok = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Power-good comparator
  // --------------------------------------------------------------------------
  logic pg_level = 1'b0;

  always @(vout or bias_ok) begin
    if (!bias_ok) pg_level = 1'b0;
    else if (vout * div_pg >= vref + pg_rise_v) pg_level = 1'b1;
    else if (vout * div_pg < vref + pg_fall_v) pg_level = 1'b0;
  end

  always @(pg_level) pg_raw <= #(pg_delay_s * 1e9) pg_level;

  // --------------------------------------------------------------------------
  // Time steps
  // --------------------------------------------------------------------------
  // Heun steps of STEP_NS while the loop runs and of OFF_STEP_NS while the
  // gate is clamped, where only VOUT's discharge and the Miller branch move
  // (both far slower than 20 ns). Once the loop has settled,
  // or the macro is off with VOUT discharged, the model waits for an input to
  // move and books the supply charge of the wait in one sum.
  localparam real SETTLED_V_S = 100.0;

  real step_s;
  real idle_from;

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  initial begin
    load_parameters();
    bias_ok = 1'b0;
    pg_raw  = 1'b0;
    vout    = 0.0;
    gate    = 0.0;
    vmiller = 0.0;
    charge  = 0.0;
    ivin    = 0.0;
    #0;
    if (vin * VREF_NOMINAL >= uvlo_rise_v * vref) vin_high = 1'b1;
    if (vref >= ref_rise_v) vref_high = 1'b1;
    ref_ok  = 1'b0;
    gate = vin;

    forever begin : step
      real g1, o1, c1, g2, o2, c2;

      if (!bias_on && !loop_on && vout < 1e-4) begin
        gate      = vin;
        ivin      = supply_current(gate, vout);
        idle_from = $realtime;
        @(posedge bias_on or posedge loop_on);
        charge += ivin * ($realtime - idle_from) * 1e-9;
        gate = vin;
      end

      slopes(gate, vout, vmiller, g1, o1, c1);

      // settled: hold until an input moves
      if (bias_ok && loop_on && abs(g1) < SETTLED_V_S && abs(o1) < SETTLED_V_S && abs(c1) < SETTLED_V_S) begin
        idle_from = $realtime;
        @(vin or vref or iload or gload or bias_on or loop_on);
        charge += ivin * ($realtime - idle_from) * 1e-9;
        slopes(gate, vout, vmiller, g1, o1, c1);
      end

      step_s = (loop_on ? STEP_NS : OFF_STEP_NS) * 1e-9;
      slopes(gate + g1 * step_s, vout + o1 * step_s, vmiller + c1 * step_s, g2, o2, c2);
      #(step_s * 1e9);
      gate    = loop_on ? gate + 0.5 * (g1 + g2) * step_s : vin;
      vout    = vout + 0.5 * (o1 + o2) * step_s;
      vmiller = vmiller + 0.5 * (c1 + c2) * step_s;
      if (gate > vin) gate = vin;
      if (gate < 0.0) gate = 0.0;
      ivin    = supply_current(gate, vout);
      charge += ivin * step_s;
    end
  end

endmodule
