// jonpzdrv register interface idle testbench

`timescale 1ns / 1ps

module jonpzdrv_idle_tb;

  localparam real ClockHalfNs = 125.0;  // 4 MHz
  localparam real QuarterBitNs = 2500.0;  // 100 kHz
  localparam real WindowUs = 1000.0;
  localparam real StretchLimitNs = 20_000.0;
  localparam logic [6:0] DeviceAddress = 7'h49;
  localparam logic [7:0] CodeAddress = 8'h00;
  localparam logic [7:0] CodeValue = 8'h5A;

  // Window and dump file
  string window = "";
  string dump = "";

  // Clock, reset and open-drain bus
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic master_scl = 1'b1;
  logic master_sda = 1'b1;
  wire scl_oe, sda_oe;
  wire scl_line = master_scl && (scl_oe !== 1'b1);
  wire sda_line = master_sda && (sda_oe !== 1'b1);
  wire [7:0] code;
  wire pd, tpre;
  wire [1:0] tsel;

  always #(ClockHalfNs) clk = !clk;

  jonpzdrv_regs dut (
    .clk(clk), .rst_n(rst_n), .scl(scl_line), .sda_in(sda_line), .scl_oe(scl_oe), .sda_oe(sda_oe),
    .code(code), .pd(pd), .tpre(tpre), .tsel(tsel)
  );

  // Master at 100 kHz, honouring a stretched clock
  task automatic fail(input string message);
    $display("idle: FAIL: %s", message);
    $fatal(1);
  endtask

  task automatic raise_scl();
    real limit;
    master_scl = 1'b1;
    limit = $realtime + StretchLimitNs;
    while (scl_line !== 1'b1 && $realtime < limit) #(10.0);
    if (scl_line !== 1'b1) fail("SCL held low");
  endtask

  task automatic clock_bit(input logic value, output logic seen);
    #(QuarterBitNs);
    master_sda = value;
    #(QuarterBitNs);
    raise_scl();
    #(QuarterBitNs);
    seen = sda_line;
    #(QuarterBitNs);
    master_scl = 1'b0;
  endtask

  task automatic start_condition();
    if (!master_scl) begin
      #(QuarterBitNs);
      master_sda = 1'b1;
      #(QuarterBitNs);
      raise_scl();
      #(2.0 * QuarterBitNs);
    end
    master_sda = 1'b0;
    #(2.0 * QuarterBitNs);
    master_scl = 1'b0;
  endtask

  task automatic stop_condition();
    #(QuarterBitNs);
    master_sda = 1'b0;
    #(QuarterBitNs);
    raise_scl();
    #(2.0 * QuarterBitNs);
    master_sda = 1'b1;
  endtask

  task automatic send_byte(input logic [7:0] data);
    logic seen;
    for (int i = 7; i >= 0; i--) clock_bit(data[i], seen);
    clock_bit(1'b1, seen);
    if (seen !== 1'b0) fail($sformatf("byte %h not acknowledged", data));
  endtask

  task automatic receive_byte(output logic [7:0] data);
    logic seen;
    for (int i = 7; i >= 0; i--) begin
      clock_bit(1'b1, seen);
      data[i] = seen;
    end
    clock_bit(1'b1, seen);
  endtask

  // Write CODE and read it back
  task automatic transfer();
    logic [7:0] data;
    start_condition();
    send_byte({DeviceAddress, 1'b0});
    send_byte(CodeAddress);
    send_byte(CodeValue);
    start_condition();
    send_byte({DeviceAddress, 1'b0});
    send_byte(CodeAddress);
    start_condition();
    send_byte({DeviceAddress, 1'b1});
    receive_byte(data);
    stop_condition();
    if (data !== CodeValue || code !== CodeValue) fail($sformatf("CODE reads %h and drives %h, expected %h", data, code, CodeValue));
    $display("idle: CODE written and read back as %h", data);
  endtask

  // Sequence
  initial begin
    if (!$value$plusargs("window=%s", window) || !(window == "reset" || window == "transfer"))
      fail("give +window=reset or +window=transfer");
    if (!$value$plusargs("dump=%s", dump)) fail("give +dump=FILE");

    // Reset
    #(1000.0);
    @(negedge clk) rst_n = 1'b1;
    $display("idle: reset released at %.3f us", $realtime / 1000.0);

    // Complete a transfer first where asked
    if (window == "transfer") transfer();

    // Dump the idle window
    $display("idle: %s window from %.3f us, %.0f us long", window, $realtime / 1000.0, WindowUs);
    $dumpfile(dump);
    $dumpvars(0, dut);
    #(WindowUs * 1000.0);
    if (scl_oe !== 1'b0 || sda_oe !== 1'b0) fail("the target drives the bus in the idle window");
    $display("idle: window ends at %.3f us", $realtime / 1000.0);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(10.0e6);
    fail("simulation did not finish within 10 ms");
  end

endmodule
