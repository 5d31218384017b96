// reuvref real-number model: VREF of the current-mode bandgap against die temperature,
// supply, range and enable, for full-chip simulation. While running, VREF is the core's
// equation, mirror_ratio (R3/R2b)(VEB + (R2b/R1) dVBE), at the selected tap, scaled by the
// DC supply sensitivity. After EN rises, or the supply comes up through its start-up level
// with EN high, VREF stays at zero for the start-up delay and then settles exponentially.
//
// The coefficients are read from a file written by benches/model.py at one corner. It fits
// each temperature term as a cubic in (T - temp_ref_c) to simulations of the core alone and
// the mirror alone at -40, -12.5, 15, 42.5, 70, 97.5 and 125 C and the corner's supply. The
// delay, time constant, supply sensitivity and start-up level come from one run of the whole
// circuit at the file's fit temperature: an enable edge, a 0.1 V supply step and a slow
// supply fall. The delay and time constant put the model's 50 % crossing and its 1 % settling
// where the transistors' are, so the model never reports VREF settled early at that
// temperature. The start-up overshoot (up to 8 % of final) and the output's
// own RC are not modelled. A RANGE change while running moves VREF at once, and EN or RANGE
// coming back from an unknown value with EN high starts the reference again.
`timescale 1ns / 1ps

module reuvref #(
  parameter string COEFFICIENTS = "model/reuvref_tt.coef"
) (
  input  real  VDD,
  input  logic EN,
  input  logic RANGE,
  input  real  temp_c,
  output real  VREF
);

  // VREF while EN or RANGE is unknown: no reference or power-down check can take it
  localparam real VREF_UNKNOWN_V = 1.0e6;

  // Settling is drawn in steps of tau / STEPS_PER_TAU and ends after SETTLED_TAUS
  localparam real STEPS_PER_TAU = 20.0;
  localparam real SETTLED_TAUS = 15.0;

  // Coefficients
  real temp_ref_c;
  real vdd_fit_v;
  real veb_v, veb_v_per_c, veb_v_per_c2, veb_v_per_c3;
  real dvbe_v, dvbe_v_per_c, dvbe_v_per_c2, dvbe_v_per_c3;
  real r2b_over_r1, r2b_over_r1_per_c, r2b_over_r1_per_c2, r2b_over_r1_per_c3;
  real r3_tap_over_r2b, r3_tap_over_r2b_per_c, r3_tap_over_r2b_per_c2, r3_tap_over_r2b_per_c3;
  real r3_top_over_r2b, r3_top_over_r2b_per_c, r3_top_over_r2b_per_c2, r3_top_over_r2b_per_c3;
  real mirror_ratio, mirror_ratio_per_c, mirror_ratio_per_c2, mirror_ratio_per_c3;
  real supply_rel_per_v;
  real vdd_start_v;
  real start_delay_s;
  real start_tau_s;

  // State; two-state types, so every one starts at zero
  bit      loaded;
  bit      powered;
  bit      unknown;
  bit      settling;
  bit      tick;
  int      unknown_reports;
  realtime trigger_ns;

  function automatic real cubic(real c0, real c1, real c2, real c3, real dt);
    return c0 + dt * (c1 + dt * (c2 + dt * c3));
  endfunction

  // Running VREF at the present inputs
  function automatic real vref_running_v();
    real dt, veb, dvbe, ptat_ratio, output_ratio, mirror, supply_term;
    dt = temp_c - temp_ref_c;
    veb = cubic(veb_v, veb_v_per_c, veb_v_per_c2, veb_v_per_c3, dt);
    dvbe = cubic(dvbe_v, dvbe_v_per_c, dvbe_v_per_c2, dvbe_v_per_c3, dt);
    ptat_ratio = cubic(r2b_over_r1, r2b_over_r1_per_c, r2b_over_r1_per_c2, r2b_over_r1_per_c3, dt);
    if (RANGE)
      output_ratio = cubic(r3_top_over_r2b, r3_top_over_r2b_per_c, r3_top_over_r2b_per_c2,
                           r3_top_over_r2b_per_c3, dt);
    else
      output_ratio = cubic(r3_tap_over_r2b, r3_tap_over_r2b_per_c, r3_tap_over_r2b_per_c2,
                           r3_tap_over_r2b_per_c3, dt);
    mirror = cubic(mirror_ratio, mirror_ratio_per_c, mirror_ratio_per_c2, mirror_ratio_per_c3, dt);
    supply_term = 1.0 + supply_rel_per_v * (VDD - vdd_fit_v);
    return mirror * output_ratio * (veb + ptat_ratio * dvbe) * supply_term;
  endfunction

  // Share of the running value reached at a time after the trigger
  function automatic real start_share(realtime since_ns);
    real after_delay_ns;
    after_delay_ns = since_ns - start_delay_s * 1.0e9;
    if (after_delay_ns <= 0.0) return 0.0;
    if (after_delay_ns >= SETTLED_TAUS * start_tau_s * 1.0e9) return 1.0;
    return 1.0 - $exp(-after_delay_ns / (start_tau_s * 1.0e9));
  endfunction

  // Coefficient file: one "name value" a line, '#' starts a comment, every name exactly once
  localparam int COUNT = 30;
  string names[COUNT] = '{
    "temp_ref_c", "vdd_fit_v",
    "veb_v", "veb_v_per_c", "veb_v_per_c2", "veb_v_per_c3",
    "dvbe_v", "dvbe_v_per_c", "dvbe_v_per_c2", "dvbe_v_per_c3",
    "r2b_over_r1", "r2b_over_r1_per_c", "r2b_over_r1_per_c2", "r2b_over_r1_per_c3",
    "r3_tap_over_r2b", "r3_tap_over_r2b_per_c", "r3_tap_over_r2b_per_c2", "r3_tap_over_r2b_per_c3",
    "r3_top_over_r2b", "r3_top_over_r2b_per_c", "r3_top_over_r2b_per_c2", "r3_top_over_r2b_per_c3",
    "mirror_ratio", "mirror_ratio_per_c", "mirror_ratio_per_c2", "mirror_ratio_per_c3",
    "supply_rel_per_v", "vdd_start_v", "start_delay_s", "start_tau_s"
  };
  real values[COUNT];
  bit  seen[COUNT];

  function automatic int index_of(string name);
    for (int k = 0; k < COUNT; k++)
      if (names[k] == name) return k;
    return -1;
  endfunction

  function automatic real coefficient(string name);
    return values[index_of(name)];
  endfunction

  // A decimal number: sign, digits with at most one point, then an optional exponent
  function automatic bit is_number(string text);
    int k, digits;
    k = 0;
    digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
      k++;
      digits++;
    end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        k++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      digits = 0;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        k++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return k == text.len();
  endfunction

  task automatic load_coefficients();
    string path, line, name, text, extra;
    real value;
    int fd, number, index;

    path = COEFFICIENTS;
    void'($value$plusargs("reuvref_coefficients=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "reuvref: cannot open the coefficient file %s", path);

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      name = "";
      text = "";
      extra = "";
      void'($sscanf(line, "%s %s %s", name, text, extra));
      if (name == "") continue;
      if (text == "" || extra != "" || !is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "reuvref: %s line %0d is not 'name value': %s", path, number, line);
      index = index_of(name);
      if (index < 0) $fatal(1, "reuvref: %s line %0d names no coefficient of the model: %s", path, number, name);
      if (seen[index]) $fatal(1, "reuvref: %s line %0d gives %s a second time", path, number, name);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "reuvref: %s has no coefficient %s", path, names[k]);

    temp_ref_c = coefficient("temp_ref_c");
    vdd_fit_v = coefficient("vdd_fit_v");
    veb_v = coefficient("veb_v");
    veb_v_per_c = coefficient("veb_v_per_c");
    veb_v_per_c2 = coefficient("veb_v_per_c2");
    veb_v_per_c3 = coefficient("veb_v_per_c3");
    dvbe_v = coefficient("dvbe_v");
    dvbe_v_per_c = coefficient("dvbe_v_per_c");
    dvbe_v_per_c2 = coefficient("dvbe_v_per_c2");
    dvbe_v_per_c3 = coefficient("dvbe_v_per_c3");
    r2b_over_r1 = coefficient("r2b_over_r1");
    r2b_over_r1_per_c = coefficient("r2b_over_r1_per_c");
    r2b_over_r1_per_c2 = coefficient("r2b_over_r1_per_c2");
    r2b_over_r1_per_c3 = coefficient("r2b_over_r1_per_c3");
    r3_tap_over_r2b = coefficient("r3_tap_over_r2b");
    r3_tap_over_r2b_per_c = coefficient("r3_tap_over_r2b_per_c");
    r3_tap_over_r2b_per_c2 = coefficient("r3_tap_over_r2b_per_c2");
    r3_tap_over_r2b_per_c3 = coefficient("r3_tap_over_r2b_per_c3");
    r3_top_over_r2b = coefficient("r3_top_over_r2b");
    r3_top_over_r2b_per_c = coefficient("r3_top_over_r2b_per_c");
    r3_top_over_r2b_per_c2 = coefficient("r3_top_over_r2b_per_c2");
    r3_top_over_r2b_per_c3 = coefficient("r3_top_over_r2b_per_c3");
    mirror_ratio = coefficient("mirror_ratio");
    mirror_ratio_per_c = coefficient("mirror_ratio_per_c");
    mirror_ratio_per_c2 = coefficient("mirror_ratio_per_c2");
    mirror_ratio_per_c3 = coefficient("mirror_ratio_per_c3");
    supply_rel_per_v = coefficient("supply_rel_per_v");
    vdd_start_v = coefficient("vdd_start_v");
    start_delay_s = coefficient("start_delay_s");
    start_tau_s = coefficient("start_tau_s");

    if (start_tau_s <= 0.0 || start_delay_s < 0.0)
      $fatal(1, "reuvref: %s gives a start-up delay of %g s and a time constant of %g s",
             path, start_delay_s, start_tau_s);
  endtask

  initial begin
    load_coefficients();
    loaded = 1'b1;
    tick = !tick;
  end

  // Output
  always @(EN, RANGE, VDD, temp_c, tick) begin
    if (loaded) begin
      if ($isunknown(EN) || $isunknown(RANGE)) begin
        if (!unknown) begin
          unknown_reports++;
          $error("reuvref: EN (%b) or RANGE (%b) is unknown; VREF is driven to %g V",
                 EN, RANGE, VREF_UNKNOWN_V);
        end
        unknown = 1'b1;
        powered = 1'b0;
        settling = 1'b0;
        VREF = VREF_UNKNOWN_V;
      end else begin
        unknown = 1'b0;
        if (EN && VDD >= vdd_start_v) begin
          if (!powered) trigger_ns = $realtime;
          powered = 1'b1;
          settling = start_share($realtime - trigger_ns) < 1.0;
          VREF = start_share($realtime - trigger_ns) * vref_running_v();
        end else begin
          powered = 1'b0;
          settling = 1'b0;
          VREF = 0.0;
        end
      end
    end
  end

  // Steps of the start-up
  always begin
    wait (settling);
    #(start_tau_s * 1.0e9 / STEPS_PER_TAU);
    tick = !tick;
  end

endmodule
