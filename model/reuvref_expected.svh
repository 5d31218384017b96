// Expected VREF of reuvref for the model's testbenches, from a reader and an equation of our
// own, so that a slip in the model's reader or equation is not copied into the expected value.

localparam int COEFFICIENT_COUNT = 30;

string coefficient_names[COEFFICIENT_COUNT] = '{
  "temp_ref_c", "vdd_fit_v",
  "veb_v", "veb_v_per_c", "veb_v_per_c2", "veb_v_per_c3",
  "dvbe_v", "dvbe_v_per_c", "dvbe_v_per_c2", "dvbe_v_per_c3",
  "r2b_over_r1", "r2b_over_r1_per_c", "r2b_over_r1_per_c2", "r2b_over_r1_per_c3",
  "r3_tap_over_r2b", "r3_tap_over_r2b_per_c", "r3_tap_over_r2b_per_c2", "r3_tap_over_r2b_per_c3",
  "r3_top_over_r2b", "r3_top_over_r2b_per_c", "r3_top_over_r2b_per_c2", "r3_top_over_r2b_per_c3",
  "mirror_ratio", "mirror_ratio_per_c", "mirror_ratio_per_c2", "mirror_ratio_per_c3",
  "supply_rel_per_v", "vdd_start_v", "start_delay_s", "start_tau_s"
};
real coefficient_values[COEFFICIENT_COUNT];
bit  coefficient_given[COEFFICIENT_COUNT];

function automatic int coefficient_index(string name);
  for (int k = 0; k < COEFFICIENT_COUNT; k++)
    if (coefficient_names[k] == name) return k;
  return -1;
endfunction

function automatic real coefficient(string name);
  int index = coefficient_index(name);
  if (index < 0) $fatal(1, "reuvref testbench: no coefficient is named %s", name);
  return coefficient_values[index];
endfunction

// Optional sign, digits with at most one point, optional exponent
function automatic bit is_decimal(string text);
  int k = 0;
  int digits = 0;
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
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    digits = 0;
    while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
      k++;
      digits++;
    end
    if (digits == 0) return 1'b0;
  end
  return k == text.len();
endfunction

// Same file as the model: the testbench and the model both take +reuvref_coefficients
task automatic read_coefficients(string bench);
  string path, line, name, text, extra;
  int fd, number, index;
  real value;

  if (!$value$plusargs("reuvref_coefficients=%s", path))
    $fatal(1, "%s: no +reuvref_coefficients=FILE", bench);
  fd = $fopen(path, "r");
  if (fd == 0) $fatal(1, "%s: cannot open the coefficient file %s", bench, path);

  number = 0;
  while ($fgets(line, fd) > 0) begin
    number++;
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#") begin
        line = line.substr(0, k - 1);
        break;
      end

    // $sscanf in Verilator returns -1 when the line ends before the last conversion, even
    // after earlier ones matched, so we look at the strings and not at the count
    name = "";
    text = "";
    extra = "";
    void'($sscanf(line, "%s %s %s", name, text, extra));
    if (name == "") continue;
    if (extra != "") $fatal(1, "%s: %s line %0d goes on after the value: %s", bench, path, number, extra);
    if (!is_decimal(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "%s: %s line %0d is not 'name value'", bench, path, number);
    index = coefficient_index(name);
    if (index < 0) $fatal(1, "%s: %s line %0d has an unknown name %s", bench, path, number, name);
    if (coefficient_given[index]) $fatal(1, "%s: %s line %0d repeats %s", bench, path, number, name);
    coefficient_values[index] = value;
    coefficient_given[index] = 1'b1;
  end
  $fclose(fd);

  for (int k = 0; k < COEFFICIENT_COUNT; k++)
    if (!coefficient_given[k]) $fatal(1, "%s: %s does not give %s", bench, path, coefficient_names[k]);
endtask

// NAME + NAME_per_c dt + NAME_per_c2 dt^2 + NAME_per_c3 dt^3
function automatic real temperature_term(string name, real dt);
  return coefficient(name) + coefficient({name, "_per_c"}) * dt
         + coefficient({name, "_per_c2"}) * dt * dt + coefficient({name, "_per_c3"}) * dt * dt * dt;
endfunction

function automatic real expected_vref(real temperature, real supply, logic top);
  real dt = temperature - coefficient("temp_ref_c");
  real output_ratio = top ? temperature_term("r3_top_over_r2b", dt) : temperature_term("r3_tap_over_r2b", dt);
  real core_v = temperature_term("veb_v", dt) + temperature_term("r2b_over_r1", dt) * temperature_term("dvbe_v", dt);
  real supply_factor = 1.0 + coefficient("supply_rel_per_v") * (supply - coefficient("vdd_fit_v"));
  return temperature_term("mirror_ratio", dt) * output_ratio * core_v * supply_factor;
endfunction

// Share of the final value on the continuous start-up curve
function automatic real expected_share(real after_delay_ns);
  if (after_delay_ns <= 0.0) return 0.0;
  return 1.0 - $exp(-after_delay_ns / (coefficient("start_tau_s") * 1.0e9));
endfunction
