// jonpzdrv model testbench
`timescale 1ns / 1ps

module model_tb;

  real vdda = 3.6;
  real vdd_logic = 1.8;
  logic [7:0] code = 8'h00;
  logic pd = 1'b1;
  logic tpre = 1'b0;
  logic [1:0] tsel = 2'b00;
  real outp, outn, atest;

  jonpzdrv_channel dut (.*);

  localparam real ENABLE_MS = 1.0;
  localparam real FIRST_CODE_MS = 10.0;
  localparam real CODE_STEP_MS = 2.0;

  integer file;

  initial begin
    if (!$value$plusargs("vdda=%f", vdda)) $fatal(1, "model_tb: no +vdda");
    if (!$value$plusargs("vdd_logic=%f", vdd_logic)) $fatal(1, "model_tb: no +vdd_logic");
    $display("piezo_nf = %.9e", dut.piezo_nf);

    // Enable, then count the code up from 00 to FF and read each settled code; the first code gets
    // the wake-up
    #(ENABLE_MS * 1e6) pd = 1'b0;
    file = $fopen("model_transfer.dat", "w");
    $fdisplay(file, "code diff");
    for (int value = 0; value < 256; value++) begin
      code = value;
      #((value == 0 ? FIRST_CODE_MS : CODE_STEP_MS) * 1e6);
      $fdisplay(file, "%0d %.9e", value, outp - outn);
    end
    $fclose(file);
    $display("model_tb: transfer written");
    $finish;
  end

endmodule
