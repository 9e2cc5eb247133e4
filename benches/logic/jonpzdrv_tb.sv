// jonpzdrv register interface testbench

`timescale 1ns / 1ps

module jonpzdrv_tb;

  localparam real LsbV = 2.5 / 255.0;
  localparam real ToleranceV = 3.0 * LsbV;
  localparam real PowerDownLimitV = 0.05;
  localparam int PrechargeClocks = 400;
  localparam real WakeMs = 10.0;
  localparam real SettleMs = 2.0;
  localparam real PowerDownMs = 5.0;
  localparam real SpikeNs = 50.0;
  localparam real StretchLimitNs = 20_000.0;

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

  // Run settings
  // The main suite runs at 4 MHz 5% slow. The timing suite runs one clock frequency and phase.
  string suite = "main";
  real clock_mhz = 500.0 / 131.25;
  real clock_phase = 0.0;
  real fast_rise_ns = 300.0;
  real guard_ms = 400.0;
  bit settings_read = 1'b0;

  initial begin
    if (!$value$plusargs("suite=%s", suite)) suite = "main";
    if (!$value$plusargs("clock_mhz=%f", clock_mhz)) clock_mhz = 500.0 / 131.25;
    if (!$value$plusargs("clock_phase=%f", clock_phase)) clock_phase = 0.0;
    if (!$value$plusargs("fast_rise_ns=%f", fast_rise_ns)) fast_rise_ns = 300.0;
    guard_ms = suite == "main" ? 400.0 : suite == "spikes" ? 120.0 : 60.0;
    settings_read = 1'b1;
  end

  // Clock, reset and supplies
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vdda = 3.6;
  real vdd_logic = 1.8;

  initial begin
    real half_ns;
    wait (settings_read);
    half_ns = 500.0 / clock_mhz;
    #(clock_phase * 2.0 * half_ns);
    $display("logic_bench: clock starts at %.1f ns", $realtime);
    forever #(half_ns) clk = !clk;
  end

  // Open-drain bus
  // The target sees each line at 50% of the supply, and the master reads SCL back at 70%.
  logic master_scl_low = 1'b0;
  logic master_sda_low = 1'b0;
  logic scl_seen = 1'b1;
  logic sda_seen = 1'b1;
  logic scl_high = 1'b1;
  logic scl_spike = 1'b0;
  logic sda_spike = 1'b0;
  wire scl_oe, sda_oe;
  wire scl_low = master_scl_low || (scl_oe === 1'b1);
  wire sda_low = master_sda_low || (sda_oe === 1'b1);

  // Device under test and channel model
  wire [7:0] code;
  wire pd, tpre;
  wire [1:0] tsel;
  real outp, outn, atest;

  jonpzdrv_regs regs (
    .clk(clk), .rst_n(rst_n), .scl(scl_seen ^ scl_spike), .sda_in(sda_seen ^ sda_spike),
    .scl_oe(scl_oe), .sda_oe(sda_oe), .code(code), .pd(pd), .tpre(tpre), .tsel(tsel)
  );

  jonpzdrv_channel channel (
    .vdda(vdda), .vdd_logic(vdd_logic), .code(code), .pd(pd), .tpre(tpre), .tsel(tsel),
    .outp(outp), .outn(outn), .atest(atest)
  );

  // Bus timing of the present speed
  // Bits alternate between two shapes of the SCL low phase. The setup shape has the shortest low
  // phase and changes SDA so that it is valid exactly the data setup time before SCL reaches 30%.
  // The hold shape changes SDA together with SCL's fall and has the shortest high phase. Both keep
  // the bus within its clock rate. High phases count from SCL reaching 70%.
  real tau_ns, setup_ns, valid_limit_ns;
  real low_setup_ns, high_setup_ns, low_hold_ns, high_hold_ns;
  real start_hold_ns, start_setup_ns, stop_setup_ns, free_ns;
  real scl_fall_time = 0.0;
  string speed;
  bit fast = 1'b0;
  bit shape_hold = 1'b0;

  task automatic set_speed(input bit to_fast);
    fast = to_fast;
    if (fast) begin
      speed = "400 kHz";
      tau_ns = fast_rise_ns * RiseToTau;
      setup_ns = 100.0;
      valid_limit_ns = 900.0;
      low_setup_ns = 1300.0;
      high_setup_ns = 2500.0 - 1300.0 - tau_ns * ReachHigh;
      high_hold_ns = 600.0;
      low_hold_ns = 2500.0 - 600.0 - tau_ns * ReachHigh;
      start_hold_ns = 600.0;
      start_setup_ns = 600.0;
      stop_setup_ns = 600.0;
      free_ns = 1300.0;
    end else begin
      speed = "100 kHz";
      tau_ns = 1000.0 * RiseToTau;
      setup_ns = 250.0;
      valid_limit_ns = 3450.0;
      low_setup_ns = 4700.0;
      high_setup_ns = 4000.0;
      low_hold_ns = 4700.0;
      high_hold_ns = 4000.0;
      start_hold_ns = 4000.0;
      start_setup_ns = 4700.0;
      stop_setup_ns = 4000.0;
      free_ns = 4700.0;
    end
    $display("logic_bench: bus at %s, rise %.0f ns (30%% to 70%%), data setup %.0f ns, hold 0 ns",
             speed, tau_ns / RiseToTau, setup_ns);
  endtask

  // Failure count
  integer failures = 0;
  integer checks = 0;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("logic_bench: FAIL at %.3f us (%s): %s", $realtime / 1000.0, speed, message);
    end
  endtask

  always @(sda_oe) if (rst_n === 1'b1) check(!$isunknown(sda_oe), "sda_oe is unknown");
  always @(scl_oe) if (rst_n === 1'b1) check(!$isunknown(scl_oe), "scl_oe is unknown");

  // Line levels seen by the target
  integer scl_changes = 0;
  integer sda_changes = 0;
  real sda_release_time = 0.0;
  real sda_low_time = 0.0;
  real target_scl_hold_time = -1.0;
  real target_scl_release_time = -1.0;

  task automatic raise_scl(input integer change);
    #(tau_ns * SeenHigh);
    if (change == scl_changes) scl_seen = 1'b1;
    #(tau_ns * (ReachHigh - SeenHigh));
    if (change == scl_changes) scl_high = 1'b1;
  endtask

  task automatic raise_sda(input integer change);
    #(tau_ns * SeenHigh);
    if (change == sda_changes) sda_seen = 1'b1;
  endtask

  always @(scl_low) begin
    scl_changes = scl_changes + 1;
    if (scl_low) begin
      scl_seen = 1'b0;
      scl_high = 1'b0;
    end else begin
      fork raise_scl(scl_changes); join_none
    end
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

  // Target's own line changes
  // The target may hold SCL low only while it is low already, and may change SDA only while SCL is
  // low.
  always @(posedge scl_oe) begin
    target_scl_hold_time = $realtime;
    if (rst_n === 1'b1) check(!scl_seen, "target pulled SCL low while it was high");
  end

  always @(negedge scl_oe) target_scl_release_time = $realtime;
  always @(sda_oe) if (rst_n === 1'b1) check(!scl_seen, "target changed SDA while SCL was high");

  // Spikes
  // One 50 ns spike on the target's input, planned for a given bit: on SCL at a fraction of its low
  // phase, or on SDA at a fraction of SCL's high phase.
  typedef enum {NoSpike, SclSpike, SdaSpike} spike_t;
  spike_t spike_line = NoSpike;
  integer spike_bit = 0;
  real spike_fraction = 0.0;
  integer bit_number = 0;

  // Lengthen the low phase before a spiked bit or condition by this much, counted from the end of the
  // target's stretch where it holds SCL longer. A stretched clock locks the bus to the system clock,
  // so the spike sweeps set it from the clock phase of the run.
  real slip_ns = 0.0;

  task automatic release_scl(input bit slipped);
    if (slipped && scl_oe === 1'b1) begin
      wait (scl_oe !== 1'b1);
      #(slip_ns);
    end
    master_scl_low = 1'b0;
  endtask

  task automatic spike_scl(input real delay_ns);
    #(delay_ns);
    scl_spike = 1'b1;
    #(SpikeNs);
    scl_spike = 1'b0;
  endtask

  task automatic spike_sda(input real delay_ns);
    #(delay_ns);
    sda_spike = 1'b1;
    #(SpikeNs);
    sda_spike = 1'b0;
  endtask

  // One 50 ns spike next to a repeated START or a STOP, planned by the window it falls in: from SCL
  // reaching 50% to SDA's edge (setup), or from SDA's edge to SCL's fall (hold)
  typedef enum {NoCondition, RestartSetup, RestartHold, StopSetup} condition_t;
  condition_t spike_condition = NoCondition;
  spike_t condition_line = NoSpike;

  task automatic spike_line_after(input spike_t line, input real delay_ns);
    if (line == SclSpike) spike_scl(delay_ns);
    else spike_sda(delay_ns);
  endtask

  task automatic spike_after_scl_seen(input spike_t line, input real window_ns);
    wait (scl_seen === 1'b1);
    spike_line_after(line, spike_fraction * (window_ns - SpikeNs));
  endtask

  // Change SDA after a delay, which may end after SCL is released
  task automatic change_sda(input real delay_ns, input logic drive_low);
    #(delay_ns);
    master_sda_low = drive_low;
  endtask

  // Data valid time and setup before a stretched clock, worst of each speed
  real valid_worst_us[2];
  real stretched_setup_ns[2];
  integer stretched_bits[2];

  // Wait until SCL reaches 70%, honouring a stretched clock
  task automatic wait_scl_high();
    fork : waiter
      wait (scl_high === 1'b1);
      #(StretchLimitNs);
    join_any
    disable waiter;
    check(scl_high === 1'b1, $sformatf("SCL still low %.0f us after the master released it", StretchLimitNs / 1000.0));
  endtask

  // Clock one bit, the master releasing or pulling SDA, and sample SDA as SCL reaches 70%
  task automatic clock_bit(input logic drive_low, input bit target_drives, output logic value);
    real fall_time, change_ns, low_ns, high_ns, volts, valid_at, valid_ns, setup_seen;
    bit hold_shape, rising, slipped;
    fall_time = scl_fall_time;
    bit_number = bit_number + 1;
    hold_shape = shape_hold;
    shape_hold = !shape_hold;
    slipped = spike_line != NoSpike && spike_bit == bit_number;
    low_ns = (hold_shape ? low_hold_ns : low_setup_ns) + (slipped ? slip_ns : 0.0);
    high_ns = hold_shape ? high_hold_ns : high_setup_ns;

    // Place the master's SDA change, whose setup counts to SCL's 30% point. A master that lets the
    // target drive releases SDA as SCL falls.
    rising = master_sda_low && !drive_low;
    if (hold_shape || target_drives) change_ns = 0.0;
    else change_ns = low_ns + tau_ns * ReachLow - setup_ns - (rising ? tau_ns * ReachHigh : 0.0);
    if (spike_line == SclSpike && spike_bit == bit_number) fork spike_scl(spike_fraction * (low_ns - SpikeNs)); join_none
    fork change_sda(change_ns, drive_low); join_none
    #(low_ns);

    // Release SCL and wait for it
    release_scl(slipped);
    wait_scl_high();

    // Sample SDA
    volts = sda_low ? 0.0 : 1.0 - $exp(-($realtime - sda_release_time) / tau_ns);
    check(volts >= 0.7 || volts <= 0.3, $sformatf("SDA at %.2f of the supply as SCL rises", volts));
    value = volts >= 0.7;

    // Judge a bit that the target drives
    // The bit must be valid within the data valid time of SCL's fall or, where the target stretched
    // this low phase, set up before the target released SCL.
    if (target_drives) begin
      valid_at = sda_low ? sda_low_time : sda_release_time + tau_ns * ReachHigh;
      valid_ns = valid_at > fall_time ? valid_at - fall_time : 0.0;
      if (valid_ns / 1000.0 > valid_worst_us[fast]) valid_worst_us[fast] = valid_ns / 1000.0;
      if (target_scl_hold_time > fall_time) begin
        setup_seen = target_scl_release_time - valid_at;
        stretched_bits[fast] = stretched_bits[fast] + 1;
        if (setup_seen < stretched_setup_ns[fast]) stretched_setup_ns[fast] = setup_seen;
        check(setup_seen >= setup_ns,
              $sformatf("SDA set up %.0f ns before the target released SCL", setup_seen));
      end

      // Hold every bit to the data valid time at 100 kHz, where a master need not support stretching
      if (target_scl_hold_time <= fall_time || !fast)
        check(valid_ns <= valid_limit_ns, $sformatf("SDA valid %.3f us after SCL fell", valid_ns / 1000.0));
    end

    // Hold SCL high
    if (spike_line == SdaSpike && spike_bit == bit_number) fork spike_sda(spike_fraction * (high_ns - SpikeNs)); join_none
    #(high_ns);
    master_scl_low = 1'b1;
    scl_fall_time = $realtime;
  endtask

  task automatic start_condition();
    bit repeated;
    repeated = master_scl_low;
    if (repeated) begin
      master_sda_low = 1'b0;
      #(low_setup_ns + (spike_condition == NoCondition ? 0.0 : slip_ns));
      release_scl(spike_condition != NoCondition);
      if (spike_condition == RestartSetup)
        fork spike_after_scl_seen(condition_line, tau_ns * (ReachHigh - SeenHigh) + start_setup_ns); join_none
      wait_scl_high();
      #(start_setup_ns);
    end
    master_sda_low = 1'b1;
    if (repeated && spike_condition == RestartHold)
      fork spike_line_after(condition_line, spike_fraction * (start_hold_ns - SpikeNs)); join_none
    #(start_hold_ns);
    master_scl_low = 1'b1;
    scl_fall_time = $realtime;
  endtask

  task automatic stop_condition();
    master_sda_low = 1'b1;
    #(low_setup_ns + (spike_condition == NoCondition ? 0.0 : slip_ns));
    release_scl(spike_condition != NoCondition);
    if (spike_condition == StopSetup)
      fork spike_after_scl_seen(condition_line, tau_ns * ReachHigh + stop_setup_ns); join_none
    wait_scl_high();
    #(stop_setup_ns);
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
    clock_bit(1'b0, 1'b1, value);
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

  // Write TEST, after KEY where asked, then follow TPRE
  task automatic write_test(input bit arm, input logic [7:0] data, input bit accepted, input string what);
    bit expect_pulse;
    expect_pulse = accepted && data[1:0] != 2'b00;
    tpre_pulses = 0;
    if (arm) write_register(KeyAddress, KeyValue);
    write_register(TestAddress, data);
    #(150_000.0);
    check_pulse(expect_pulse, data[1:0], what);
    if (accepted) expected_tsel = data[1:0];
    check_registers(what);
  endtask

  task automatic check_pulse(input bit expect_pulse, input logic [1:0] selected, input string what);
    if (expect_pulse) begin
      check(tpre_pulses == 1, $sformatf("%s: %0d TPRE pulses, expected 1", what, tpre_pulses));
      check(tpre_last_clocks == PrechargeClocks,
            $sformatf("%s: TPRE high for %0d clocks, expected %0d", what, tpre_last_clocks, PrechargeClocks));
      check(tsel_at_rise === selected, $sformatf("%s: TSEL %b as TPRE rose, expected %b", what, tsel_at_rise, selected));
      check(tsel_with_tpre, $sformatf("%s: TSEL did not change on the clock edge that raised TPRE", what));
    end else begin
      check(tpre_pulses == 0, $sformatf("%s: %0d TPRE pulses, expected none", what, tpre_pulses));
    end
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

    // Follow with a TEST write before any other transfer
    tpre_pulses = 0;
    write_register(TestAddress, 8'h03);
    #(150_000.0);
    check_pulse(1'b0, 2'b00, "TEST write after KEY and TEST in one frame");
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

  // CODE writes and register reads at the bus's timing limits
  task automatic transfer_checks();
    logic [7:0] patterns[6] = '{8'hFF, 8'h34, 8'hCB, 8'h55, 8'hAA, 8'h00};

    $display("logic_bench: %s, CODE writes and reads", speed);
    foreach (patterns[i]) begin
      write_register(CodeAddress, patterns[i]);
      expected_code = patterns[i];
      check_registers($sformatf("CODE %h", patterns[i]));
    end
    frame[0] = CodeAddress;
    frame[1] = 8'h96;
    frame[2] = 8'h00;
    write_frame(DeviceAddress, 4);
    for (int i = 0; i < 4; i++) check(frame_ack[i] === 1'b1, $sformatf("byte %0d of a two-register write not acknowledged", i));
    expected_code = 8'h96;
    expected_pd = 1'b0;
    read_registers(CodeAddress, 2);
    check(read_back[0] === expected_code && read_back[1] === 8'h00,
          $sformatf("CODE and CONTROL read %h %h, expected %h 00", read_back[0], read_back[1], expected_code));
    write_register(ControlAddress, 8'h01);
    expected_pd = 1'b1;
    check_outputs("after the CODE writes");
  endtask

  // One spike in a CODE write, on SCL while it is low or on SDA while SCL is high
  task automatic spike_checks();
    real fractions[4] = '{0.05, 0.35, 0.65, 0.95};
    logic [7:0] values[2] = '{8'h34, 8'hCB};
    integer positions[3] = '{2, 5, 8};
    integer case_index;

    $display("logic_bench: %s, 50 ns spikes in CODE writes", speed);
    case_index = 0;
    for (int line = 0; line < 2; line++) begin
      foreach (fractions[f]) begin
        foreach (values[v]) begin
          // The data byte's bits follow the address and register bytes, nine clocks each
          spike_line = line == 0 ? SclSpike : SdaSpike;
          spike_fraction = fractions[f];
          spike_bit = bit_number + 18 + positions[case_index % 3];
          write_register(CodeAddress, values[v]);
          spike_line = NoSpike;
          expected_code = values[v];
          check_outputs($sformatf("CODE %h with a spike on %s at %.2f of the phase in bit %0d", values[v],
                                  line == 0 ? "SCL" : "SDA", fractions[f], positions[case_index % 3]));
          case_index = case_index + 1;
        end
      end
    end
    write_register(CodeAddress, 8'h00);
    expected_code = 8'h00;
    check_registers("after the spikes");
  endtask

  // One spike in a CODE write at ten offsets in each clock of the data byte
  // Each case runs with CODE 55 and AA, so that SDA rises and falls next to the spiked bit. A spike on
  // SCL runs with that bit in the setup shape, its SDA change just before SCL's rise, and in the hold
  // shape, its SDA change at SCL's fall. A spike on SDA runs with it in the setup shape, the next bit
  // then changing SDA at this bit's fall.
  function automatic string shape_name(input bit hold);
    if (hold) return "hold";
    return "setup";
  endfunction

  task automatic data_spike_sweep();
    logic [7:0] values[2] = '{8'h55, 8'hAA};

    $display("logic_bench: %s, 50 ns spikes at ten offsets in every bit of a CODE byte", speed);
    for (int position = 1; position <= 9; position++) begin
      for (int line = 0; line < 2; line++) begin
        for (int offset = 0; offset < 10; offset++) begin
          for (int hold = 0; hold < 2 - line; hold++) begin
            foreach (values[v]) begin
              // The data byte's clocks follow the address and register bytes, and the shape
              // alternates from clock to clock
              spike_line = line == 0 ? SclSpike : SdaSpike;
              spike_fraction = 0.05 + 0.1 * offset;
              spike_bit = bit_number + 18 + position;
              shape_hold = 1'(hold) ^ 1'((17 + position) % 2);
              write_register(CodeAddress, values[v]);
              spike_line = NoSpike;
              expected_code = values[v];
              check_outputs($sformatf("CODE %h with a spike on %s at %.2f of the phase in clock %0d, %s shape",
                                      values[v], line == 0 ? "SCL" : "SDA", spike_fraction, position,
                                      shape_name(hold)));
            end
          end
        end
      end
    end
  endtask

  // One spike next to the repeated START of a read or the STOP of a CODE write, at ten offsets
  task automatic condition_spike_sweep();
    condition_t conditions[3] = '{RestartSetup, RestartHold, StopSetup};
    string names[3] = '{"before a repeated START", "after a repeated START", "before a STOP"};
    logic [7:0] value;

    $display("logic_bench: %s, 50 ns spikes next to repeated STARTs and STOPs", speed);
    value = 8'h3C;
    foreach (conditions[c]) begin
      for (int line = 0; line < 2; line++) begin
        for (int offset = 0; offset < 10; offset++) begin
          string what;
          what = $sformatf("spike on %s at %.2f of the window %s", line == 0 ? "SCL" : "SDA", 0.05 + 0.1 * offset,
                           names[c]);
          value = ~value;
          condition_line = line == 0 ? SclSpike : SdaSpike;
          spike_fraction = 0.05 + 0.1 * offset;
          if (conditions[c] == StopSetup) begin
            spike_condition = conditions[c];
            write_register(CodeAddress, value);
            spike_condition = NoCondition;
            expected_code = value;
            #(10_000.0);
            check(regs.awake === 1'b0, {what, ": clock still running 10 us after the STOP"});
          end else begin
            // Write CODE first, so that each case starts from a known value
            write_register(CodeAddress, value);
            expected_code = value;
            spike_condition = conditions[c];
            read_registers(CodeAddress, 1);
            spike_condition = NoCondition;
            check(read_back[0] === expected_code,
                  $sformatf("%s: CODE reads %h, expected %h", what, read_back[0], expected_code));
          end
          check_outputs(what);
        end
      end
    end
  endtask

  // Another device's traffic
  // The interface stops its clock during an address that is not its own, but only once TPRE has
  // finished counting, and a repeated START to its own address wakes it.
  real sleep_time = -1.0;

  always @(negedge regs.awake) sleep_time = $realtime;

  task automatic other_transfer(input integer bytes);
    logic ack;
    start_condition();
    send_byte({DeviceAddress ^ 7'h01, 1'b0}, ack);
    check(ack === 1'b0, "address 48 acknowledged");
    for (int i = 0; i < bytes; i++) send_byte(8'hA6 ^ 8'(i), ack);
  endtask

  task automatic other_device_checks();
    real began;
    logic [7:0] value;

    $display("logic_bench: %s, another device's traffic", speed);

    // Select a node and write to another device while TPRE counts
    tpre_pulses = 0;
    write_register(KeyAddress, KeyValue);
    write_register(TestAddress, 8'h02);
    began = $realtime;
    other_transfer(fast ? 8 : 2);
    check(sleep_time > began && tpre === 1'b0 && sleep_time > tpre_rise_time + tpre_last_us * 1000.0,
          "clock not stopped in another device's transfer after TPRE fell");
    stop_condition();
    check_pulse(1'b1, 2'b10, "TEST write followed by another device's traffic");
    expected_tsel = 2'b10;
    check_registers("TEST write followed by another device's traffic");

    // Write CODE after a repeated START
    value = fast ? 8'h6D : 8'hD6;
    began = $realtime;
    other_transfer(1);
    check(sleep_time > began, "clock not stopped after the address of another device");
    start_condition();
    send_byte({DeviceAddress, 1'b0}, frame_ack[0]);
    send_byte(CodeAddress, frame_ack[1]);
    send_byte(value, frame_ack[2]);
    stop_condition();
    for (int i = 0; i < 3; i++)
      check(frame_ack[i] === 1'b1, $sformatf("byte %0d of a CODE write after another device's address not acknowledged", i));
    expected_code = value;
    check_outputs("CODE write after a repeated START from another device's transfer");

    // Read CODE after a repeated START
    began = $realtime;
    other_transfer(1);
    check(sleep_time > began, "clock not stopped after the address of another device");
    start_condition();
    send_byte({DeviceAddress, 1'b0}, frame_ack[0]);
    send_byte(CodeAddress, frame_ack[1]);
    start_condition();
    send_byte({DeviceAddress, 1'b1}, frame_ack[2]);
    receive_byte(1'b0, read_back[0]);
    stop_condition();
    check(frame_ack[0] === 1'b1 && frame_ack[1] === 1'b1 && frame_ack[2] === 1'b1,
          "read after another device's address not acknowledged");
    check(read_back[0] === expected_code,
          $sformatf("CODE reads %h after another device's address, expected %h", read_back[0], expected_code));
    check_registers("read after a repeated START from another device's transfer");
  endtask

  // One spike on SDA while SCL is high in another device's transfer, with the target's clock stopped
  // The spike sets both capture flags, and the target must not wake into a START. The data after the
  // spiked clock read as an address byte give 92, so that a false START would be acknowledged.
  bit watching = 1'b0;
  bit target_drove = 1'b0;

  always @(posedge scl_oe or posedge sda_oe) if (watching) target_drove = 1'b1;

  task automatic other_spike_sweep();
    integer clocks[4] = '{2, 5, 8, 9};
    logic ack;

    $display("logic_bench: %s, 50 ns spikes on SDA in another device's transfer", speed);
    foreach (clocks[c]) begin
      for (int level = 0; level < (clocks[c] == 9 ? 1 : 2); level++) begin
        for (int offset = 0; offset < 10; offset++) begin
          logic bits[1:18];
          logic [7:0] first, second;
          string what, level_name;

          // Lay out the two data bytes, whose acknowledge clocks stay released
          for (int i = 1; i <= 18; i++) bits[i] = 1'b1;
          if (clocks[c] != 9) bits[clocks[c]] = 1'(level);
          for (int i = 0; i < 8; i++) bits[clocks[c] + 1 + i] = 8'h92 >> (7 - i);
          for (int i = 0; i < 8; i++) begin
            first[7 - i] = bits[1 + i];
            second[7 - i] = bits[10 + i];
          end
          if (bits[clocks[c]]) level_name = "high";
          else level_name = "low";
          what = $sformatf("spike on SDA at %.2f of the phase in clock %0d of another device's data, SDA %s",
                           0.05 + 0.1 * offset, clocks[c], level_name);

          start_condition();
          send_byte({DeviceAddress ^ 7'h01, 1'b0}, ack);
          check(ack === 1'b0, "address 48 acknowledged");
          target_drove = 1'b0;
          watching = 1'b1;
          spike_line = SdaSpike;
          spike_fraction = 0.05 + 0.1 * offset;
          spike_bit = bit_number + clocks[c];
          send_byte(first, ack);
          send_byte(second, ack);
          spike_line = NoSpike;
          watching = 1'b0;
          stop_condition();
          check(!target_drove, {what, ": the target drove the bus"});
          check_outputs(what);
        end
      end
    end
  endtask

  // Each transfer after KEY other than a TEST write disarms it
  task automatic key_checks();
    logic ack;

    $display("logic_bench: %s, KEY disarmed", speed);
    write_register(KeyAddress, KeyValue);
    read_registers(CodeAddress, 1);
    check(read_back[0] === expected_code, $sformatf("CODE reads %h after KEY, expected %h", read_back[0], expected_code));
    write_test(1'b0, 8'h03, 1'b0, "TEST after KEY and a read");

    write_register(KeyAddress, KeyValue);
    frame[0] = TestAddress;
    frame[1] = 8'h03;
    write_frame(DeviceAddress ^ 7'h01, 3);
    check(frame_ack[0] === 1'b0, "write to address 48 acknowledged");
    write_test(1'b0, 8'h03, 1'b0, "TEST after KEY and a write to address 48");

    write_register(KeyAddress, KeyValue);
    frame[0] = TestAddress;
    write_frame(DeviceAddress, 2);
    check(frame_ack[0] === 1'b1 && frame_ack[1] === 1'b1, "pointer-only write not acknowledged");
    write_test(1'b0, 8'h03, 1'b0, "TEST after KEY and a pointer-only write");

    write_register(KeyAddress, KeyValue);
    start_condition();
    send_byte({DeviceAddress, 1'b0}, ack);
    send_byte(TestAddress, ack);
    send_bits(8'h03, 4);
    stop_condition();
    write_test(1'b0, 8'h03, 1'b0, "TEST after KEY and a TEST byte cut by a STOP");

    start_condition();
    send_byte({DeviceAddress, 1'b0}, ack);
    send_byte(KeyAddress, ack);
    send_byte(KeyValue, ack);
    send_bits(8'h03, 3);
    stop_condition();
    write_test(1'b0, 8'h03, 1'b0, "TEST after a KEY frame whose next byte a STOP cut");

    // A pointer not acknowledged leaves the target idle until the STOP
    write_register(KeyAddress, KeyValue);
    start_condition();
    send_byte({DeviceAddress, 1'b0}, frame_ack[0]);
    send_byte(8'h55, frame_ack[1]);
    start_condition();
    send_byte({DeviceAddress, 1'b1}, frame_ack[2]);
    receive_byte(1'b0, read_back[0]);
    stop_condition();
    check(frame_ack[0] === 1'b1 && frame_ack[1] === 1'b0, "register address 55 acknowledged");
    check(frame_ack[2] === 1'b0 && read_back[0] === 8'hFF,
          $sformatf("read after a register address that was not acknowledged was answered (%h)", read_back[0]));
    write_test(1'b0, 8'h03, 1'b0, "TEST after KEY and a register address not acknowledged");

    // KEY holds across a repeated START into the TEST write
    $display("logic_bench: %s, KEY and a repeated START", speed);
    tpre_pulses = 0;
    start_condition();
    send_byte({DeviceAddress, 1'b0}, frame_ack[0]);
    send_byte(KeyAddress, frame_ack[1]);
    send_byte(KeyValue, frame_ack[2]);
    start_condition();
    send_byte({DeviceAddress, 1'b0}, frame_ack[3]);
    send_byte(TestAddress, frame_ack[4]);
    send_byte(8'h01, frame_ack[5]);
    stop_condition();
    for (int i = 0; i < 6; i++) check(frame_ack[i] === 1'b1, $sformatf("byte %0d of KEY, repeated START and TEST not acknowledged", i));
    #(150_000.0);
    check_pulse(1'b1, 2'b01, "TEST after KEY and a repeated START");
    expected_tsel = 2'b01;
    write_test(1'b1, 8'h00, 1'b1, "deselect after the KEY checks");
  endtask

  // The interface stops its clock with the bus idle, and a spike on SDA only wakes it briefly
  task automatic idle_checks();
    $display("logic_bench: %s, idle bus", speed);
    #(10_000.0);
    check(regs.awake === 1'b0, "clock still running 10 us after the STOP");
    for (int i = 0; i < 2; i++) begin
      if (i == 0) fork spike_sda(0.0); join_none
      else fork spike_scl(0.0); join_none
      #(10_000.0);
      check(regs.awake === 1'b0, $sformatf("clock still running 10 us after a spike on %s with the bus idle",
                                            i == 0 ? "SDA" : "SCL"));
      write_register(CodeAddress, 8'hC3 ^ 8'(i));
      expected_code = 8'hC3 ^ 8'(i);
      check_registers($sformatf("CODE write after a spike on %s with the bus idle", i == 0 ? "SDA" : "SCL"));
    end
  endtask

  // Suites
  task automatic main_suite();
    register_checks();
    set_speed(1'b1);
    register_checks();

    $display("logic_bench: channel model, settled outputs");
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
    $display("tpre_us = %.2f", tpre_last_us);
    $display("output_error_mv = %.2f", error_worst_mv);
    $display("powered_down_mv = %.3f", powered_down_mv);
  endtask

  task automatic timing_suite();
    for (int to_fast = 1; to_fast >= 0; to_fast--) begin
      set_speed(to_fast);
      transfer_checks();
      spike_checks();
      key_checks();
      idle_checks();
      other_device_checks();
    end
  endtask

  task automatic spike_suite();
    slip_ns = clock_phase * 1000.0 / clock_mhz;
    $display("logic_bench: spiked bits and conditions %.1f ns late", slip_ns);
    set_speed(1'b1);
    data_spike_sweep();
    condition_spike_sweep();
    other_spike_sweep();
    write_register(CodeAddress, 8'h00);
    expected_code = 8'h00;
    check_registers("after the spike sweeps");
  endtask

  // Sequence
  initial begin
    wait (settings_read);
    for (int i = 0; i < 2; i++) begin
      valid_worst_us[i] = 0.0;
      stretched_setup_ns[i] = 1.0e6;
      stretched_bits[i] = 0;
    end
    $display("logic_bench: suite %s, clock %.3f MHz, phase %.2f of a period, Fast-mode rise %.0f ns", suite, clock_mhz,
             clock_phase, fast_rise_ns);
    set_speed(1'b0);
    $display("logic_bench: reset");
    #(2000.0);
    rst_n = 1'b1;
    #(2000.0);
    check_registers("after reset");

    if (suite == "main") main_suite();
    else if (suite == "timing") timing_suite();
    else if (suite == "spikes") spike_suite();
    else check(1'b0, {"unknown suite ", suite});

    $display("sda_valid_us = %.3f", valid_worst_us[0]);
    $display("sda_valid_fast_us = %.3f", valid_worst_us[1]);
    $display("stretched_bits = %0d", stretched_bits[0] + stretched_bits[1]);
    if (stretched_bits[1] > 0) $display("stretched_setup_fast_ns = %.1f", stretched_setup_ns[1]);
    if (stretched_bits[0] > 0) $display("stretched_setup_ns = %.1f", stretched_setup_ns[0]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    wait (settings_read);
    #(guard_ms * 1.0e6);
    $display("logic_bench: simulation did not finish within %.0f ms", guard_ms);
    $fatal(1);
  end

endmodule
