// Self-checking testbench of the reuvref model, run with +reuvref_coefficients=FILE.
`timescale 1ns / 1ps

module reuvref_tb;

  `include "reuvref_expected.svh"

  // The model is exact once settled, so this only covers rounding
  localparam real TOLERANCE_V = 1.0e-9;

  // One time step of the simulation
  localparam real PRECISION_NS = 0.001;

  real  vdd = 1.2;
  real  temp_c = 27.0;
  logic en = 1'b0;
  logic range_select = 1'b0;
  real  vref;

  int  checks;
  int  failures;
  real vdd_start_v;
  real delay_ns;
  real tau_ns;
  real step_ns;

  reuvref dut (.VDD(vdd), .EN(en), .RANGE(range_select), .temp_c(temp_c), .VREF(vref));

  // Checks
  task automatic check_between(string case_name, real low_v, real high_v);
    checks++;
    if (!(vref >= low_v - TOLERANCE_V && vref <= high_v + TOLERANCE_V)) begin
      failures++;
      if (low_v == high_v)
        $display("reuvref_tb: FAIL %s at %0.3f ns (temp_c %0g, VDD %0g, RANGE %0d, EN %0d): VREF %.9f V, expected %.9f V",
                 case_name, $realtime, temp_c, vdd, range_select, en, vref, low_v);
      else
        $display("reuvref_tb: FAIL %s at %0.3f ns (temp_c %0g, VDD %0g, RANGE %0d, EN %0d): VREF %.9f V, expected %.9f to %.9f V",
                 case_name, $realtime, temp_c, vdd, range_select, en, vref, low_v, high_v);
    end
  endtask

  task automatic check_value(string case_name, real want_v);
    check_between(case_name, want_v, want_v);
  endtask

  // The model answers an input change in the same time step, so we look one step later
  task automatic check_now(string case_name, real want_v);
    #(PRECISION_NS);
    check_value(case_name, want_v);
  endtask

  task automatic check_running(string case_name);
    #(PRECISION_NS);
    check_value(case_name, expected_vref(temp_c, vdd, range_select));
  endtask

  task automatic wait_until(realtime when_ns);
    #(when_ns - $realtime);
  endtask

  // Start-up from a trigger in this time step: zero through the delay, then the exponential
  // drawn in steps of tau/20, so VREF lies between the curve one step (and one time step of
  // rounding) earlier and the curve now, and the final value once 15 tau have passed
  task automatic check_start_up(string case_name);
    realtime trigger_ns;
    real final_v;
    real taus[4] = '{0.3, 1.0, 2.2, 5.0};

    trigger_ns = $realtime;
    final_v = expected_vref(temp_c, vdd, range_select);

    check_now({case_name, ", at the trigger"}, 0.0);
    if (delay_ns > 2.0 * PRECISION_NS) begin
      wait_until(trigger_ns + 0.5 * delay_ns);
      check_value({case_name, ", halfway through the delay"}, 0.0);
      wait_until(trigger_ns + delay_ns - PRECISION_NS);
      check_value({case_name, ", at the end of the delay"}, 0.0);
    end

    foreach (taus[k]) begin
      wait_until(trigger_ns + delay_ns + taus[k] * tau_ns);
      check_between($sformatf("%s, %0g tau after the delay", case_name, taus[k]),
                    final_v * expected_share(taus[k] * tau_ns - step_ns - PRECISION_NS),
                    final_v * expected_share(taus[k] * tau_ns));
    end

    wait_until(trigger_ns + delay_ns + 15.0 * tau_ns + step_ns + PRECISION_NS);
    check_value({case_name, ", settled after 15 tau"}, final_v);
  endtask

  task automatic power_down(string case_name);
    en = 1'b0;
    check_now({case_name, ", power-down"}, 0.0);
  endtask

  // Temperature sweep at each range and supply
  task automatic sweep_temperature();
    real supplies[3] = '{1.08, 1.2, 1.32};
    for (int range_value = 0; range_value <= 1; range_value++)
      foreach (supplies[k]) begin
        power_down($sformatf("before the sweep at RANGE %0d, VDD %0g V", range_value, supplies[k]));
        #100;
        range_select = range_value[0];
        vdd = supplies[k];
        temp_c = -40.0;
        check_now("RANGE, VDD and temperature set while disabled", 0.0);
        #100;
        en = 1'b1;
        check_start_up($sformatf("enable at RANGE %0d, VDD %0g V, -40 C", range_value, supplies[k]));
        for (int temperature = -40; temperature <= 125; temperature += 5) begin
          temp_c = temperature;
          check_running($sformatf("sweep at RANGE %0d, VDD %0g V, %0d C", range_value, supplies[k], temperature));
          #10;
        end
      end
  endtask

  // Supply steps and a dip below the start-up level while running
  task automatic step_supply();
    real supplies[4] = '{1.08, 1.32, 1.2, 0.0};
    supplies[3] = vdd_start_v;
    foreach (supplies[k]) begin
      vdd = supplies[k];
      check_running($sformatf("supply step to %0g V while running", supplies[k]));
      #500;
      check_running($sformatf("500 ns after the supply step to %0g V", supplies[k]));
    end

    vdd = vdd_start_v - 1.0e-6;
    check_now("supply 1 uV below the start-up level", 0.0);
    vdd = vdd_start_v - 0.3;
    check_now("supply dip", 0.0);
    #1000;
    check_now("supply dip after 1 us", 0.0);
    vdd = 1.2;
    check_start_up("supply back from the dip");
  endtask

  // EN high while the supply ramps up in steps from zero
  task automatic ramp_supply();
    power_down("before the supply ramp");
    vdd = 0.0;
    check_now("supply off", 0.0);
    en = 1'b1;
    check_now("EN high with the supply off", 0.0);
    for (real level = 0.1; level < vdd_start_v; level += 0.1) begin
      vdd = level;
      check_now($sformatf("supply ramp at %0g V", level), 0.0);
      #200;
    end
    vdd = 1.2;
    check_start_up("supply ramp through the start-up level");
  endtask

  // EN pulses while settled and during the start-up
  task automatic toggle_enable();
    power_down("short EN pulse, settled");
    #(0.5 * step_ns);
    en = 1'b1;
    check_start_up("EN high after a low pulse shorter than a step");

    power_down("long EN pulse, settled");
    #2000;
    en = 1'b1;
    #(delay_ns + 1.3 * tau_ns);
    power_down("EN low during the start-up");
    #(0.5 * step_ns);
    check_now("EN low during the start-up, half a step later", 0.0);
    en = 1'b1;
    check_start_up("EN high again during the start-up");
  endtask

  initial begin
    read_coefficients("reuvref_tb");
    vdd_start_v = coefficient("vdd_start_v");
    delay_ns = coefficient("start_delay_s") * 1.0e9;
    tau_ns = coefficient("start_tau_s") * 1.0e9;
    step_ns = tau_ns / 20.0;

    #100;
    check_value("disabled after power-on", 0.0);

    sweep_temperature();

    // RANGE while running moves VREF at once, without a new start-up
    range_select = 1'b0;
    check_running("RANGE low while running");
    range_select = 1'b1;
    check_running("RANGE high while running");

    temp_c = 27.0;
    vdd = 1.2;
    check_running("back at 27 C and 1.2 V");
    step_supply();
    ramp_supply();
    toggle_enable();

    power_down("disabled at 100 C");
    temp_c = 100.0;
    range_select = 1'b0;
    check_now("temperature and RANGE changed while disabled", 0.0);
    #1000;
    en = 1'b1;
    check_start_up("enable at 100 C, RANGE 0");
    power_down("end of the run");
    #1000;
    check_value("disabled at the end", 0.0);

    $display("reuvref_tb: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "reuvref_tb: %0d failures", failures);
    $finish;
  end

endmodule
