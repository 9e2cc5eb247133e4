// jonpzdrv register interface reset test

`timescale 1ns / 1ps

module jonpzdrv_reset_tb;

  localparam real ClockHalfNs = 131.25;
  localparam int OutputBits = 14;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic scl = 1'bx;
  logic sda_in = 1'bx;
  wire scl_oe, sda_oe;
  wire [7:0] code;
  wire pd, tpre;
  wire [1:0] tsel;

  always #(ClockHalfNs) clk = !clk;

  jonpzdrv_regs regs (
    .clk(clk), .rst_n(rst_n), .scl(scl), .sda_in(sda_in), .scl_oe(scl_oe), .sda_oe(sda_oe),
    .code(code), .pd(pd), .tpre(tpre), .tsel(tsel)
  );

  // Unknown output bits, gathered over every look from reset on
  logic [OutputBits-1:0] unknown = '0;

  task automatic look(input string when, input bit counted);
    logic [OutputBits-1:0] outputs;
    outputs = {scl_oe, sda_oe, code, pd, tpre, tsel};
    if (counted)
      for (int i = 0; i < OutputBits; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    $display("logic_reset: %s: scl_oe %b sda_oe %b code %b pd %b tpre %b tsel %b", when, scl_oe, sda_oe, code, pd, tpre, tsel);
  endtask

  initial begin
    // Run the clock with every input unknown
    #(2000.0);
    look("before reset", 1'b0);

    // Assert reset with the bus lines still unknown
    rst_n = 1'b0;
    #(1.0);
    look("reset asserted", 1'b1);
    #(2000.0);
    look("reset held for 7 clocks", 1'b1);

    // Release the bus, then reset
    scl = 1'b1;
    sda_in = 1'b1;
    #(2000.0);
    @(negedge clk) rst_n = 1'b1;
    #(5000.0);
    look("19 clocks after reset", 1'b1);

    $display("output_bits = %0d", OutputBits);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
