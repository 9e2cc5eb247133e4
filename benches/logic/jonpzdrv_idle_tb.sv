// jonpzdrv register interface idle and busy testbench

`timescale 1ns / 1ps

module jonpzdrv_idle_tb;

  localparam real ClockHalfNs = 125.0;  // 4 MHz
  localparam real QuarterBitNs = 2500.0;  // 100 kHz
  localparam real WindowUs = 1000.0;
  localparam real StretchLimitNs = 20_000.0;
  localparam logic [6:0] DeviceAddress = 7'h49;
  localparam logic [7:0] CodeAddress = 8'h00;
  localparam logic [7:0] CodeValue = 8'h5A;

  // Another device's writes at 400 kHz: SCL low 1.3 us and high 1.2 us, START hold and STOP setup
  // 0.6 us, 1.3 us of bus-free time
  localparam logic [6:0] OtherAddress = 7'h48;
  localparam real FastLowNs = 1300.0;
  localparam real FastHighNs = 1200.0;
  localparam real FastConditionNs = 600.0;
  localparam real FastFreeNs = 1300.0;
  localparam int WarmWrites = 2;
  localparam int BusyWrites = 12;

  // Window and dump file
  string window = "";
  string dump = "";

  // Clock, reset and open-drain bus
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic master_scl = 1'b1;
  logic master_sda = 1'b1;
  logic other_sda = 1'b1;
  wire scl_oe, sda_oe;
  wire scl_line = master_scl && (scl_oe !== 1'b1);
  wire sda_line = master_sda && other_sda && (sda_oe !== 1'b1);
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

  // Another device's write at 400 kHz, which that device acknowledges
  task automatic fast_bit(input logic value, input bit acknowledge);
    #(FastLowNs / 2.0);
    master_sda = value;
    other_sda = !acknowledge;
    #(FastLowNs / 2.0);
    raise_scl();
    #(FastHighNs);
    master_scl = 1'b0;
  endtask

  task automatic other_write(input logic [7:0] data);
    logic [7:0] bytes_sent[3];
    bytes_sent[0] = {OtherAddress, 1'b0};
    bytes_sent[1] = CodeAddress;
    bytes_sent[2] = data;
    master_sda = 1'b0;
    #(FastConditionNs);
    master_scl = 1'b0;
    foreach (bytes_sent[b]) begin
      for (int i = 7; i >= 0; i--) fast_bit(bytes_sent[b][i], 1'b0);
      fast_bit(1'b1, 1'b1);
    end
    #(FastLowNs / 2.0);
    master_sda = 1'b0;
    other_sda = 1'b1;
    #(FastLowNs / 2.0);
    raise_scl();
    #(FastConditionNs);
    master_sda = 1'b1;
    #(FastFreeNs);
  endtask

  // Watch the target's enables through the busy window
  bit driven = 1'b0;

  always @(posedge scl_oe or posedge sda_oe) driven = 1'b1;

  // Sequence
  initial begin
    if (!$value$plusargs("window=%s", window) || !(window == "reset" || window == "transfer" || window == "busy"))
      fail("give +window=reset, +window=transfer or +window=busy");
    if (!$value$plusargs("dump=%s", dump)) fail("give +dump=FILE");

    // Reset
    #(1000.0);
    @(negedge clk) rst_n = 1'b1;
    $display("idle: reset released at %.3f us", $realtime / 1000.0);

    // Complete a transfer first where asked
    if (window == "transfer") transfer();

    // Dump whole writes of another device, after a few to settle
    if (window == "busy") begin
      #(10_000.0);
      for (int i = 0; i < WarmWrites; i++) other_write(8'hA5 ^ 8'(i));
      $display("idle: busy window from %.3f us, %0d writes to address %h at 400 kHz", $realtime / 1000.0,
               BusyWrites, OtherAddress);
      driven = 1'b0;
      $dumpfile(dump);
      $dumpvars(0, dut);
      for (int i = 0; i < BusyWrites; i++) other_write(8'h5A ^ 8'(i));
      $dumpflush;
      if (driven) fail("the target drove the bus in another device's writes");
      if (code !== 8'h00) fail($sformatf("another device's writes changed CODE to %h", code));
      $display("idle: window ends at %.3f us", $realtime / 1000.0);
      $finish;
    end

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
