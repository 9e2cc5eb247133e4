// Check bench of the channel model
`timescale 1ns / 1ps

module model_check_tb;

  real vdda = 3.6;
  real vdd_logic = 1.8;
  logic [7:0] code = 8'h00;
  logic pd = 1'b1;
  logic tpre = 1'b0;
  logic [1:0] tsel = 2'b00;
  real outp, outn, atest;

  jonpzdrv_channel dut (.*);

  task automatic wait_ms(real ms);
    #(ms * 1e6);
  endtask

  initial begin
    // Held and shorted through the wake-up delay, then settled at three codes
    wait_ms(0.1);
    $display("pd_outp = %.9e", outp);
    pd = 1'b0;
    wait_ms(0.5);
    $display("held_diff = %.9e", outp - outn);
    $display("held_outp = %.9e", outp);
    $display("held_outn = %.9e", outn);
    wait_ms(10.0);
    $display("diff_00 = %.9e", outp - outn);
    $display("common_00 = %.9e", 0.5 * (outp + outn));
    code = 8'h80;
    wait_ms(10.0);
    $display("diff_80 = %.9e", outp - outn);
    code = 8'hFF;
    wait_ms(10.0);
    $display("diff_ff = %.9e", outp - outn);

    // Slew of a full-scale step down, over its first 0.5 ms
    code = 8'h00;
    wait_ms(0.5);
    $display("slew_drop = %.9e", outp - outn);
    wait_ms(10.0);

    // ATEST: precharge and gate for VBG, then VREFL, then a deselect that holds
    tsel = 2'b01;
    tpre = 1'b1;
    wait_ms(0.1);
    tpre = 1'b0;
    wait_ms(0.1);
    $display("atest_vbg = %.9e", atest);
    tsel = 2'b10;
    tpre = 1'b1;
    wait_ms(0.1);
    tpre = 1'b0;
    wait_ms(0.1);
    $display("atest_vrefl = %.9e", atest);
    tsel = 2'b00;
    wait_ms(0.1);
    $display("atest_held = %.9e", atest);

    // Power-down shorts and pulls the bridge to 0 V
    code = 8'hFF;
    wait_ms(10.0);
    pd = 1'b1;
    wait_ms(5.0);
    $display("pd_diff = %.9e", outp - outn);
    $display("pd_common = %.9e", 0.5 * (outp + outn));

    // Without the logic supply the channel stays powered down
    pd = 1'b0;
    vdd_logic = 0.0;
    wait_ms(10.0);
    $display("nologic_outp = %.9e", outp);
    $display("nologic_outn = %.9e", outn);

    // With VDDA below its range the bridge is held, shorted and tied to VCM
    vdd_logic = 1.8;
    wait_ms(10.0);
    $display("enabled_outp = %.9e", outp);
    vdda = 2.0;
    wait_ms(5.0);
    $display("lowvdda_outp = %.9e", outp);
    $display("lowvdda_outn = %.9e", outn);

    // Without a supply the references collapse too
    vdda = 0.5;
    wait_ms(5.0);
    $display("nosupply_outp = %.9e", outp);
    $finish;
  end

endmodule
