// jonpzdrv register interface testbench

`timescale 1ns / 1ps

module jonpzdrv_tb;

  localparam real ClockHalfNs = 131.25;  // 4 MHz, 5% slow
  localparam real LsbV = 2.5 / 255.0;
  localparam real ToleranceV = 3.0 * LsbV;
  localparam real PowerDownLimitV = 0.05;
  localparam real DataValidLimitUs = 3.45;
  localparam int PrechargeClocks = 400;
  localparam real WakeMs = 10.0;
  localparam real SettleMs = 2.0;
  localparam real PowerDownMs = 5.0;

  // Threshold crossings of a released line, in time constants
  localparam real SeenHigh = 0.693147;  // ln 2, the target's input threshold at 50%
  localparam real ReachHigh = 1.203973;  // ln(1/0.3), 70% of the supply
  localparam real ReachLow = 0.356675;  // ln(1/0.7), 30% of the supply
  localparam real RiseToTau = 1.0 / 0.847298;  // 30% to 70% rise time over the time constant

  localparam logic [6:0] DeviceAddress = 7'h49;
  localparam logic [7:0] CodeAddress = 8'h00;
  localparam logic [7:0] ControlAddress = 8'h01;
  localparam logic [7:0] KeyAddress = 8'h0E;
  localparam logic [7:0] TestAddress = 8'h0F;
  localparam logic [7:0] KeyValue = 8'hA5;

  // Clock, reset and supplies
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vdda = 3.6;
  real vdd_logic = 1.8;

  always #(ClockHalfNs) clk = !clk;

  // Open-drain bus
  logic master_scl_low = 1'b0;
  logic master_sda_low = 1'b0;
  logic scl_seen = 1'b1;
  logic sda_seen = 1'b1;
  wire sda_oe;
  wire sda_low = master_sda_low || (sda_oe === 1'b1);

  // Device under test and channel model
  wire [7:0] code;
  wire pd, tpre;
  wire [1:0] tsel;
  real outp, outn, atest;

  jonpzdrv_regs regs (
    .clk(clk), .rst_n(rst_n), .scl(scl_seen), .sda_in(sda_seen), .sda_oe(sda_oe),
    .code(code), .pd(pd), .tpre(tpre), .tsel(tsel)
  );

  jonpzdrv_channel channel (
    .vdda(vdda), .vdd_logic(vdd_logic), .code(code), .pd(pd), .tpre(tpre), .tsel(tsel),
    .outp(outp), .outn(outn), .atest(atest)
  );

  // Bus timing of the present speed
  real tau_ns, low_ns, high_ns, hold_ns, start_hold_ns, stop_setup_ns, free_ns;
  real scl_fall_time;
  string speed;

  task automatic set_speed(input bit fast);
    if (fast) begin
      speed = "400 kHz";
      tau_ns = 300.0 * RiseToTau;
      low_ns = 1250.0;
      high_ns = 1250.0;
      start_hold_ns = 600.0;
      stop_setup_ns = 600.0;
      free_ns = 1300.0;
    end else begin
      speed = "100 kHz";
      tau_ns = 1000.0 * RiseToTau;
      low_ns = 5000.0;
      high_ns = 5000.0;
      start_hold_ns = 4000.0;
      stop_setup_ns = 4000.0;
      free_ns = 4700.0;
    end
    hold_ns = 300.0;
    $display("logic_bench: bus at %s, SCL and SDA rise %.0f ns (30%% to 70%%)", speed, tau_ns / RiseToTau);
  endtask

  // Line levels seen by the target
  integer scl_changes = 0;
  integer sda_changes = 0;
  real sda_release_time = 0.0;
  real sda_low_time = 0.0;

  task automatic raise_scl(input integer change);
    #(tau_ns * SeenHigh);
    if (change == scl_changes) scl_seen = 1'b1;
  endtask

  task automatic raise_sda(input integer change);
    #(tau_ns * SeenHigh);
    if (change == sda_changes) sda_seen = 1'b1;
  endtask

  always @(master_scl_low) begin
    scl_changes = scl_changes + 1;
    if (master_scl_low) scl_seen = 1'b0;
    else fork raise_scl(scl_changes); join_none
  end

  always @(sda_low) begin
    sda_changes = sda_changes + 1;
    if (sda_low) begin
      sda_seen = 1'b0;
      sda_low_time = $realtime;
    end else begin
      sda_release_time = $realtime;
      fork raise_sda(sda_changes); join_none
    end
  end

  // Failure count
  integer failures = 0;
  integer checks = 0;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("logic_bench: FAIL at %.1f us (%s): %s", $realtime / 1000.0, speed, message);
    end
  endtask

  always @(sda_oe) if (rst_n === 1'b1) check(!$isunknown(sda_oe), "sda_oe is unknown");

  // Data valid time
  real valid_worst_us[2];
  bit fast_index = 1'b0;

  // Clock one bit, the master releasing or pulling SDA, and sample SDA at SCL's 70% point
  task automatic clock_bit(input logic drive_low, input bit target_drives, output logic value);
    real fall_time, volts, valid_at, valid_us;
    fall_time = scl_fall_time;
    #(hold_ns);
    master_sda_low = drive_low;
    #(low_ns - hold_ns);
    master_scl_low = 1'b0;
    #(tau_ns * ReachHigh);
    volts = sda_low ? 0.0 : 1.0 - $exp(-($realtime - sda_release_time) / tau_ns);
    check(volts >= 0.7 || volts <= 0.3, $sformatf("SDA at %.2f of the supply as SCL rises", volts));
    value = volts >= 0.7;
    if (target_drives) begin
      valid_at = sda_low ? sda_low_time : sda_release_time + tau_ns * ReachHigh;
      valid_us = (valid_at > fall_time ? valid_at - fall_time : 0.0) / 1000.0;
      if (valid_us > valid_worst_us[fast_index]) valid_worst_us[fast_index] = valid_us;
    end
    #(high_ns - tau_ns * ReachHigh);
    master_scl_low = 1'b1;
    scl_fall_time = $realtime;
  endtask

  task automatic start_condition();
    if (master_scl_low) begin
      #(hold_ns);
      master_sda_low = 1'b0;
      #(low_ns - hold_ns);
      master_scl_low = 1'b0;
      #(tau_ns * ReachHigh + start_hold_ns);
    end
    master_sda_low = 1'b1;
    #(start_hold_ns);
    master_scl_low = 1'b1;
    scl_fall_time = $realtime;
  endtask

  task automatic stop_condition();
    #(hold_ns);
    master_sda_low = 1'b1;
    #(low_ns - hold_ns);
    master_scl_low = 1'b0;
    #(tau_ns * ReachHigh + stop_setup_ns);
    master_sda_low = 1'b0;
    #(free_ns);
  endtask

  // Send a byte and return the acknowledge
  task automatic send_bits(input logic [7:0] data, input integer count);
    logic value;
    for (int i = 7; i > 7 - count; i--) begin
      clock_bit(!data[i], 1'b0, value);
      check(value === data[i], $sformatf("SDA read %b while the master sent %b", value, data[i]));
    end
  endtask

  task automatic send_byte(input logic [7:0] data, output logic ack);
    logic value;
    send_bits(data, 8);
    clock_bit(1'b0, 1'b0, value);
    ack = !value;
  endtask

  task automatic receive_byte(input logic ack, output logic [7:0] data);
    logic value;
    for (int i = 7; i >= 0; i--) begin
      clock_bit(1'b0, 1'b1, value);
      data[i] = value;
    end
    clock_bit(ack, 1'b0, value);
  endtask

  // Transactions
  logic [7:0] frame[8];
  logic frame_ack[8];
  logic [7:0] read_back[8];

  task automatic write_frame(input logic [6:0] address, input integer count);
    logic ack;
    start_condition();
    send_byte({address, 1'b0}, frame_ack[0]);
    for (int i = 1; i < count; i++) begin
      send_byte(frame[i - 1], ack);
      frame_ack[i] = ack;
    end
    stop_condition();
  endtask

  task automatic write_register(input logic [7:0] register, input logic [7:0] data);
    frame[0] = register;
    frame[1] = data;
    write_frame(DeviceAddress, 3);
    for (int i = 0; i < 3; i++)
      check(frame_ack[i] === 1'b1, $sformatf("byte %0d of the write of %h to %h not acknowledged", i, data, register));
  endtask

  task automatic read_registers(input logic [7:0] register, input integer count);
    logic ack;
    logic [7:0] data;
    start_condition();
    send_byte({DeviceAddress, 1'b0}, ack);
    check(ack === 1'b1, "address byte of a read not acknowledged");
    send_byte(register, ack);
    check(ack === 1'b1, $sformatf("register address %h of a read not acknowledged", register));
    start_condition();
    send_byte({DeviceAddress, 1'b1}, ack);
    check(ack === 1'b1, "read address byte not acknowledged");
    for (int i = 0; i < count; i++) begin
      receive_byte(i < count - 1, data);
      read_back[i] = data;
    end
    stop_condition();
  endtask

  // Expected state
  logic [7:0] expected_code = 8'h00;
  logic expected_pd = 1'b1;
  logic [1:0] expected_tsel = 2'b00;

  task automatic check_outputs(input string when);
    check(code === expected_code, $sformatf("%s: code %h, expected %h", when, code, expected_code));
    check(pd === expected_pd, $sformatf("%s: pd %b, expected %b", when, pd, expected_pd));
    check(tsel === expected_tsel, $sformatf("%s: tsel %b, expected %b", when, tsel, expected_tsel));
    check(tpre === 1'b0, $sformatf("%s: tpre %b, expected 0", when, tpre));
  endtask

  task automatic check_registers(input string when);
    read_registers(CodeAddress, 2);
    check(read_back[0] === expected_code, $sformatf("%s: CODE reads %h, expected %h", when, read_back[0], expected_code));
    check(read_back[1] === {7'b0, expected_pd},
          $sformatf("%s: CONTROL reads %h, expected %h", when, read_back[1], {7'b0, expected_pd}));
    read_registers(TestAddress, 1);
    check(read_back[0] === {6'b0, expected_tsel},
          $sformatf("%s: TEST reads %h, expected %h", when, read_back[0], {6'b0, expected_tsel}));
    check_outputs(when);
  endtask

  // Precharge monitor
  integer tpre_pulses = 0;
  integer tpre_clocks = 0;
  integer tpre_last_clocks = 0;
  real tpre_rise_time = 0.0;
  real tpre_last_us = 0.0;
  real tsel_change_time = -1.0;
  logic [1:0] tsel_at_rise = 2'b00;
  bit tsel_with_tpre = 1'b0;

  always @(tsel) tsel_change_time = $realtime;

  always @(posedge tpre) begin
    tpre_pulses = tpre_pulses + 1;
    tpre_rise_time = $realtime;
    tpre_clocks = 0;
    #0;
    tsel_at_rise = tsel;
    tsel_with_tpre = tsel_change_time == tpre_rise_time;
  end

  always @(posedge clk) if (tpre === 1'b1) tpre_clocks = tpre_clocks + 1;

  always @(negedge tpre) begin
    tpre_last_clocks = tpre_clocks;
    tpre_last_us = ($realtime - tpre_rise_time) / 1000.0;
  end

  // Arm and write TEST, then follow TPRE
  task automatic write_test(input bit arm, input logic [7:0] data, input bit accepted, input string what);
    bit expect_pulse;
    expect_pulse = accepted && data[1:0] != 2'b00;
    tpre_pulses = 0;
    if (arm) write_register(KeyAddress, KeyValue);
    write_register(TestAddress, data);
    #(150_000.0);
    if (expect_pulse) begin
      check(tpre_pulses == 1, $sformatf("%s: %0d TPRE pulses, expected 1", what, tpre_pulses));
      check(tpre_last_clocks == PrechargeClocks,
            $sformatf("%s: TPRE high for %0d clocks, expected %0d", what, tpre_last_clocks, PrechargeClocks));
      check(tsel_at_rise === data[1:0], $sformatf("%s: TSEL %b as TPRE rose, expected %b", what, tsel_at_rise, data[1:0]));
      check(tsel_with_tpre, $sformatf("%s: TSEL did not change on the clock edge that raised TPRE", what));
    end else begin
      check(tpre_pulses == 0, $sformatf("%s: %0d TPRE pulses, expected none", what, tpre_pulses));
    end
    if (accepted) expected_tsel = data[1:0];
    check_registers(what);
  endtask

  // Abort a byte after some bits with a START or a STOP
  task automatic abort_frame(input integer bytes, input integer bits, input bit with_stop, input string what);
    logic ack;
    logic [7:0] bytes_sent[3];
    bytes_sent[0] = {DeviceAddress, 1'b0};
    bytes_sent[1] = CodeAddress;
    bytes_sent[2] = ~expected_code;
    start_condition();
    for (int i = 0; i < bytes; i++) send_byte(bytes_sent[i], ack);
    send_bits(bytes_sent[bytes], bits);
    if (with_stop) begin
      stop_condition();
    end else begin
      start_condition();
      stop_condition();
    end
    check_registers(what);
  endtask

  // Settled model output
  real error_worst_mv = 0.0;
  real powered_down_mv = 0.0;
  logic [7:0] output_codes[10] = '{8'h00, 8'h01, 8'h33, 8'h55, 8'h7F, 8'h80, 8'hAA, 8'hCC, 8'hFE, 8'hFF};

  task automatic check_output(input logic [7:0] value);
    real ideal, error;
    write_register(CodeAddress, value);
    expected_code = value;
    #(SettleMs * 1.0e6);
    ideal = -0.502 + 2.5 * value / 255.0;
    error = outp - outn - ideal;
    if (error < 0.0) error = -error;
    if (error * 1000.0 > error_worst_mv) error_worst_mv = error * 1000.0;
    check(error <= ToleranceV,
          $sformatf("code %h: outp - outn %.4f V, ideal %.4f V", value, outp - outn, ideal));
  endtask

  // Register, protection and addressing checks at one speed
  task automatic register_checks();
    logic [7:0] patterns[5] = '{8'hFF, 8'h55, 8'hAA, 8'h49, 8'h00};

    $display("logic_bench: %s, CODE and CONTROL", speed);
    foreach (patterns[i]) begin
      write_register(CodeAddress, patterns[i]);
      expected_code = patterns[i];
      check_registers($sformatf("CODE %h", patterns[i]));
    end
    write_register(ControlAddress, 8'h00);
    expected_pd = 1'b0;
    check_registers("CONTROL 00");
    write_register(ControlAddress, 8'hFF);
    expected_pd = 1'b1;
    check_registers("CONTROL FF");

    // Write two registers in one frame
    frame[0] = CodeAddress;
    frame[1] = 8'h3C;
    frame[2] = 8'h00;
    write_frame(DeviceAddress, 4);
    for (int i = 0; i < 4; i++) check(frame_ack[i] === 1'b1, $sformatf("byte %0d of a two-register write not acknowledged", i));
    expected_code = 8'h3C;
    expected_pd = 1'b0;
    check_registers("CODE and CONTROL in one frame");

    $display("logic_bench: %s, KEY and TEST", speed);
    for (int node = 1; node < 4; node++) write_test(1'b1, 8'(node), 1'b1, $sformatf("select %0d", node));
    write_test(1'b1, 8'h00, 1'b1, "deselect");
    write_test(1'b1, 8'hFD, 1'b1, "select with upper bits set");

    // Select through KEY and TEST in one frame
    tpre_pulses = 0;
    frame[0] = KeyAddress;
    frame[1] = KeyValue;
    frame[2] = 8'h02;
    write_frame(DeviceAddress, 4);
    for (int i = 0; i < 4; i++) check(frame_ack[i] === 1'b1, $sformatf("byte %0d of a KEY and TEST frame not acknowledged", i));
    #(150_000.0);
    check(tpre_pulses == 1 && tpre_last_clocks == PrechargeClocks && tsel_at_rise == 2'b10,
          "KEY and TEST in one frame did not select node 2 with one TPRE pulse");
    expected_tsel = 2'b10;
    check_registers("KEY and TEST in one frame");

    $display("logic_bench: %s, TEST without KEY", speed);
    write_test(1'b0, 8'h03, 1'b0, "stray TEST write");
    write_test(1'b0, 8'h00, 1'b0, "stray TEST deselect");
    write_register(KeyAddress, KeyValue);
    write_test(1'b0, 8'h01, 1'b1, "armed TEST write");
    write_test(1'b0, 8'h03, 1'b0, "second TEST write after one KEY");

    write_register(KeyAddress, KeyValue);
    write_register(CodeAddress, 8'h81);
    expected_code = 8'h81;
    write_test(1'b0, 8'h02, 1'b0, "TEST after KEY and a CODE write");
    write_register(KeyAddress, KeyValue);
    write_register(ControlAddress, 8'h00);
    write_test(1'b0, 8'h02, 1'b0, "TEST after KEY and a CONTROL write");
    write_register(KeyAddress, KeyValue);
    write_register(KeyAddress, 8'h5A);
    write_test(1'b0, 8'h02, 1'b0, "TEST after KEY and a KEY write of 5A");
    write_register(KeyAddress, KeyValue);
    write_register(TestAddress, 8'h00);
    expected_tsel = 2'b00;
    check_registers("deselect after KEY");
    write_test(1'b0, 8'h03, 1'b0, "second TEST write after a deselect");

    $display("logic_bench: %s, other addresses", speed);
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      logic [6:0] address;
      address = bit_index < 7 ? DeviceAddress ^ 7'(1 << bit_index) : 7'h00;
      frame[0] = CodeAddress;
      frame[1] = ~expected_code;
      write_frame(address, 3);
      for (int i = 0; i < 3; i++)
        check(frame_ack[i] === 1'b0, $sformatf("byte %0d of a write to address %h acknowledged", i, address));
    end
    start_condition();
    send_byte({DeviceAddress ^ 7'h01, 1'b1}, frame_ack[0]);
    receive_byte(1'b0, read_back[0]);
    stop_condition();
    check(frame_ack[0] === 1'b0 && read_back[0] === 8'hFF,
          $sformatf("read from address 48 acknowledged or driven (%h)", read_back[0]));
    foreach (patterns[i]) begin
      frame[0] = patterns[i] == 8'h00 ? 8'h02 : patterns[i];
      frame[1] = 8'h01;
      write_frame(DeviceAddress, 3);
      check(frame_ack[0] === 1'b1 && frame_ack[1] === 1'b0 && frame_ack[2] === 1'b0,
            $sformatf("register address %h acknowledged", frame[0]));
    end
    frame[0] = KeyAddress;
    frame[1] = KeyValue;
    frame[2] = 8'h00;
    frame[3] = 8'h55;
    write_frame(DeviceAddress, 5);
    check(frame_ack[3] === 1'b1 && frame_ack[4] === 1'b0, "write past TEST acknowledged");
    check_registers("writes to other addresses");

    $display("logic_bench: %s, START and STOP within a byte", speed);
    abort_frame(0, 4, 1'b0, "START within the address byte");
    abort_frame(1, 5, 1'b0, "START within the register address byte");
    abort_frame(2, 3, 1'b0, "START within a CODE byte");
    abort_frame(2, 7, 1'b0, "START before the last bit of a CODE byte");
    abort_frame(2, 6, 1'b1, "STOP within a CODE byte");
    write_register(KeyAddress, KeyValue);
    frame[0] = TestAddress;
    frame[1] = 8'h03;
    start_condition();
    send_byte({DeviceAddress, 1'b0}, frame_ack[0]);
    send_byte(TestAddress, frame_ack[1]);
    send_bits(8'h03, 7);
    start_condition();
    stop_condition();
    #(150_000.0);
    check_registers("START within an armed TEST byte");
    write_register(CodeAddress, 8'h00);
    expected_code = 8'h00;
    check_registers("write after the aborted frames");
  endtask

  // Sequence
  initial begin
    valid_worst_us[0] = 0.0;
    valid_worst_us[1] = 0.0;
    set_speed(1'b0);
    $display("logic_bench: reset");
    #(2000.0);
    rst_n = 1'b1;
    #(2000.0);
    check_registers("after reset");

    register_checks();
    fast_index = 1'b1;
    set_speed(1'b1);
    register_checks();

    $display("logic_bench: channel model, settled outputs");
    fast_index = 1'b0;
    set_speed(1'b0);
    write_register(ControlAddress, 8'h00);
    expected_pd = 1'b0;
    #(WakeMs * 1.0e6);
    foreach (output_codes[i]) check_output(output_codes[i]);
    write_register(ControlAddress, 8'h01);
    expected_pd = 1'b1;
    #(PowerDownMs * 1.0e6);
    powered_down_mv = 1000.0 * ($abs(outp) > $abs(outn) ? $abs(outp) : $abs(outn));
    check(powered_down_mv <= 1000.0 * PowerDownLimitV,
          $sformatf("powered down: outp %.4f V, outn %.4f V", outp, outn));
    check_registers("powered down");

    check(valid_worst_us[0] <= DataValidLimitUs, $sformatf("SDA valid %.3f us after SCL falls at 100 kHz", valid_worst_us[0]));
    $display("sda_valid_us = %.3f", valid_worst_us[0]);
    $display("sda_valid_fast_us = %.3f", valid_worst_us[1]);
    $display("tpre_us = %.2f", tpre_last_us);
    $display("output_error_mv = %.2f", error_worst_mv);
    $display("powered_down_mv = %.3f", powered_down_mv);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end


  // Stop a run that hangs
  initial begin
    #(400.0e6);
    $display("logic_bench: simulation did not finish within 400 ms");
    $fatal(1);
  end

endmodule
