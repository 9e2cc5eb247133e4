// jonpzdrv model dynamics testbench
`timescale 1ns / 1ps

module dynamics_tb;

  real vdda = 0.0;
  real vdd_logic = 1.8;
  logic [7:0] code = 8'h00;
  logic pd = 1'b1;
  logic tpre = 1'b0;
  logic [1:0] tsel = 2'b00;
  real outp, outn, atest;

  jonpzdrv_channel dut (.*);

  localparam real SAMPLE_US = 2.0;

  real level, enable_ms, end_ms, dip_ms = -1.0, dip_low, dip_edge_us, dip_width_us;
  integer file, value;
  string out_file;

  // VDDA of the case at a time, with its dip where it has one
  function automatic real supply(real time_us);
    real start, low_start, low_end, stop;
    supply = level;
    if (dip_ms < 0.0) return supply;
    start = dip_ms * 1e3;
    low_start = start + dip_edge_us;
    low_end = low_start + dip_width_us;
    stop = low_end + dip_edge_us;
    if (time_us <= start || time_us >= stop) supply = level;
    else if (time_us < low_start) supply = level + (dip_low - level) * (time_us - start) / dip_edge_us;
    else if (time_us <= low_end) supply = dip_low;
    else supply = dip_low + (level - dip_low) * (time_us - low_end) / dip_edge_us;
  endfunction

  initial begin
    if (!$value$plusargs("vdda=%f", level)) $fatal(1, "dynamics_tb: no +vdda");
    if (!$value$plusargs("vdd_logic=%f", vdd_logic)) $fatal(1, "dynamics_tb: no +vdd_logic");
    if (!$value$plusargs("code=%d", value)) $fatal(1, "dynamics_tb: no +code");
    if (!$value$plusargs("enable_ms=%f", enable_ms)) $fatal(1, "dynamics_tb: no +enable_ms");
    if (!$value$plusargs("end_ms=%f", end_ms)) $fatal(1, "dynamics_tb: no +end_ms");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "dynamics_tb: no +out");
    if ($value$plusargs("dip_ms=%f", dip_ms)) begin
      if (!$value$plusargs("dip_low=%f", dip_low)) $fatal(1, "dynamics_tb: no +dip_low");
      if (!$value$plusargs("dip_edge_us=%f", dip_edge_us)) $fatal(1, "dynamics_tb: no +dip_edge_us");
      if (!$value$plusargs("dip_width_us=%f", dip_width_us)) $fatal(1, "dynamics_tb: no +dip_width_us");
    end
    if (value < 0 || value > 255) $fatal(1, "dynamics_tb: code %0d is not 0 to 255", value);
    code = value;
    vdda = level;

    // Enable at enable_ms, follow VDDA every microsecond and write the output every sample
    file = $fopen(out_file, "w");
    if (file == 0) $fatal(1, "dynamics_tb: cannot open %s", out_file);
    $fdisplay(file, "time diff vdda");
    fork
      #(enable_ms * 1e6) pd = 1'b0;
      for (int i = 0; i <= end_ms * 1e3; i++) begin
        vdda = supply(i);
        #1000;
      end
      for (int i = 0; i <= end_ms * 1e3 / SAMPLE_US; i++) begin
        $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, outp - outn, vdda);
        #(SAMPLE_US * 1000.0);
      end
    join
    $fclose(file);
    $display("piezo_nf = %.9e", dut.piezo_nf);
    $display("dynamics_tb: %s written", out_file);
    $finish;
  end

endmodule
