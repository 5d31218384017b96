// Unknown EN and RANGE in the reuvref model and the reset that clears them, for Icarus
// (the Verilator testbench is two-state), run with +reuvref_coefficients=FILE.
`timescale 1ns / 1ps

module reuvref_unknown_tb;

  `include "reuvref_expected.svh"

  localparam real TOLERANCE_V = 1.0e-9;

  // VREF_UNKNOWN_V of the model
  localparam real UNKNOWN_V = 1.0e6;

  real  vdd = 1.2;
  real  temp_c = 27.0;
  logic en;
  logic range_select;
  real  vref;

  int  checks;
  int  failures;
  real settle_ns;

  reuvref dut (.VDD(vdd), .EN(en), .RANGE(range_select), .temp_c(temp_c), .VREF(vref));

  // Checks, one time step after the change
  task automatic check(string case_name, bit good, string detail);
    checks++;
    if (!good) begin
      failures++;
      $display("reuvref_unknown_tb: FAIL %s at %0.3f ns: %s", case_name, $realtime, detail);
    end
  endtask

  task automatic check_unknown(string case_name, int reports);
    #0.001;
    check(case_name, dut.unknown_reports == reports && vref == UNKNOWN_V,
          $sformatf("%0d reports and VREF %g V, expected %0d reports and VREF %g V",
                    dut.unknown_reports, vref, reports, UNKNOWN_V));
  endtask

  task automatic check_known(string case_name, int reports, real want_v);
    #0.001;
    check(case_name, dut.unknown_reports == reports && vref >= want_v - TOLERANCE_V && vref <= want_v + TOLERANCE_V,
          $sformatf("%0d reports and VREF %.9f V, expected %0d reports and VREF %.9f V",
                    dut.unknown_reports, vref, reports, want_v));
  endtask

  task automatic check_running(string case_name, int reports);
    #(settle_ns);
    check_known(case_name, reports, expected_vref(temp_c, vdd, range_select));
  endtask

  initial begin
    read_coefficients("reuvref_unknown_tb");
    settle_ns = (coefficient("start_delay_s") + 16.0 * coefficient("start_tau_s")) * 1.0e9;

    // EN and RANGE are left undriven at power-on
    #100;
    check_unknown("EN and RANGE unknown at power-on", 1);
    temp_c = 60.0;
    vdd = 1.1;
    check_unknown("supply and temperature change while unknown", 1);
    en = 1'b0;
    check_unknown("EN low, RANGE still unknown", 1);
    range_select = 1'b0;
    check_known("EN low, RANGE low", 1, 0.0);
    en = 1'b1;
    check_running("running at RANGE 0", 1);

    // Unknown EN while running
    en = 1'bx;
    check_unknown("EN unknown while running", 2);
    en = 1'bz;
    check_unknown("EN floating after unknown", 2);
    en = 1'b1;
    check_running("EN high again", 2);

    // Unknown RANGE while running
    range_select = 1'bz;
    check_unknown("RANGE floating while running", 3);
    range_select = 1'bx;
    check_unknown("RANGE unknown after floating", 3);
    en = 1'bx;
    check_unknown("EN and RANGE both unknown", 3);

    // Reset with RANGE and the supply known
    en = 1'b0;
    range_select = 1'b1;
    vdd = 1.2;
    check_known("reset, EN low", 3, 0.0);
    #1000;
    en = 1'b1;
    check_running("after the reset", 3);

    // Icarus 13 gives 1 for $isunknown of any concatenation, so each signal is tested alone
    check("nothing unknown after the reset",
          !($isunknown(en) || $isunknown(range_select) || $isunknown(dut.EN) || $isunknown(dut.RANGE)
            || dut.unknown),
          $sformatf("EN %b, RANGE %b, model EN %b, RANGE %b, unknown state %b",
                    en, range_select, dut.EN, dut.RANGE, dut.unknown));

    $display("reuvref_unknown_tb: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "reuvref_unknown_tb: %0d failures", failures);
    $finish;
  end

endmodule
