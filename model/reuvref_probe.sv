// Runs the model at a list of points for the model bench: each line of +points is
// "temp_c vdd_v range", and each point is powered down, set, enabled and read once settled.
// With +trace_ns=STEP it also prints VREF every STEP ns from the enable edge.
`timescale 1ns / 1ps

module reuvref_probe;

  real  vdd = 0.0;
  real  temp_c = 27.0;
  logic en = 1'b0;
  logic range_select = 1'b0;
  real  vref;

  reuvref dut (.VDD(vdd), .EN(en), .RANGE(range_select), .temp_c(temp_c), .VREF(vref));

  initial begin
    string path, line;
    real point_temp, point_vdd;
    int point_range, fd, count, index;
    realtime settle_ns, trace_ns, since_ns;

    if (!$value$plusargs("points=%s", path)) $fatal(1, "reuvref_probe: no +points=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "reuvref_probe: cannot open %s", path);
    if (!$value$plusargs("trace_ns=%f", trace_ns)) trace_ns = 0.0;
    if (trace_ns < 0.0) $fatal(1, "reuvref_probe: +trace_ns=%g is negative", trace_ns);
    wait (dut.loaded);
    settle_ns = (dut.start_delay_s + 16.0 * dut.start_tau_s) * 1.0e9;

    index = 0;
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%f %f %d", point_temp, point_vdd, point_range);
      if (count != 3) $fatal(1, "reuvref_probe: %s line %0d is not 'temp_c vdd_v range'", path, index + 1);
      en = 1'b0;
      #1000;
      temp_c = point_temp;
      vdd = point_vdd;
      range_select = point_range != 0;
      #1000;
      en = 1'b1;
      if (trace_ns > 0.0) begin
        for (since_ns = 0.0; since_ns < settle_ns; since_ns += trace_ns) begin
          $display("vref_trace %0d %.6e %.9e", index, since_ns, vref);
          #(trace_ns);
        end
      end else begin
        #(settle_ns);
      end
      $display("vref_v %0d %.9e", index, vref);
      index++;
    end
    $fclose(fd);
    $finish;
  end

endmodule
