// jonpzdrv channel, real-number model
`timescale 1ns / 1ps

module jonpzdrv_channel #(
  parameter real PIEZO_NF = 10.0
) (
  input  real        vdda,
  input  real        vdd_logic,
  input  logic [7:0] code,
  input  logic       pd,
  input  logic       tpre,
  input  logic [1:0] tsel,
  output real        outp,
  output real        outn,
  output real        atest
);

  // Parameters that the model testbenches measure, at their typical-corner values until a file
  // replaces them

  // references
  real vbg = 1.20000;
  real vcm = 1.25015;
  real vcm_vrefl = 0.501961;

  // ladder: current of each leg into IOUT at vcm_vrefl, Rf, and VDAC - VCM at code 00
  real ladder_i [0:7];
  real ladder_rf = 267.715e3;
  real vdac_offset = 41.3e-6;

  // closed-loop drivers: OUTP = VCM + drvp_gain (VDAC - VCM) + drvp_offset,
  // OUTN = VCM + (VCM - VREFL) - drvn_gain (VDAC - VCM) + drvn_offset
  real drvp_gain = 2.49943;
  real drvp_offset = 5.476e-3;
  real drvn_gain = 2.49905;
  real drvn_offset = 9.479e-3;

  // Hold timing: the drivers' release to the clamp's opening, and VDDA back above vdda_rise to the
  // drivers' release after a supply event. The enable edge to the drivers' release is read at each
  // anchor code below, because vgamp first slews VDAC to the code's level.
  real clamp_delay_ms = 1.27663;
  real supply_release_ms = 0.07157;

  // Clamp's resistance with the piezo's series resistance, which sets the short's time constant
  real clamp_ohm = 322.6;

  // Bridge after the clamp opens, characterized at 1 nF and 10 nF and at the anchor codes 00, 40
  // and FF. At the opening the bridge moves toward its target at the rate of the dump current, the
  // current that the drivers passed through the short, and its rate then lags the loop's demand by
  // the lag time constant. The loop asks for the error over tau, limited to the slew. Each dump,
  // lag and tau is the one with which the model's bridge matches the drivers' block run at that
  // code and load in waveform, in its overshoot and in its settling to 0.5 LSB.
  localparam real LIGHT_NF = 1.0;
  localparam real HEAVY_NF = 10.0;
  localparam int ANCHORS = 3;
  real release_ms [0:ANCHORS-1];
  real slew_1n_v_per_ms = 5.7339;
  real slew_10n_v_per_ms = 1.9631;
  real dump_1n_ua [0:ANCHORS-1];
  real dump_10n_ua [0:ANCHORS-1];
  real lag_1n_us [0:ANCHORS-1];
  real lag_10n_us [0:ANCHORS-1];
  real tau_1n_ms [0:ANCHORS-1];
  real tau_10n_ms [0:ANCHORS-1];

  // piezo capacitance, set by the parameter, the file or +piezo_nf in that order
  real piezo_nf = PIEZO_NF;

  // Estimates that no testbench measures

  // The references' rise shows only on ATEST and on the held pair's common mode before the
  // release, because the bridge waits for the hold.
  real reference_tau_ms = 0.05;

  // The pull-down acts on the shorted pair's common mode in power-down only, and no row reads it.
  real pulldown_tau_ms = 0.5;

  // No row of the model reads ATEST.
  real precharge_tau_us = 10.0;
  real gate_tau_us = 2.0;

  // The supply check's design levels. The dynamics testbench passes them in under 1 us, so their
  // exact levels move its recovery by less than that.
  real vdda_rise = 2.8;
  real vdda_fall = 2.7;

  // The references keep their state through the 50 us dip to 1.5 V that the dynamics testbench
  // runs, and the level below which they collapse and start again is not measured.
  real vdda_reset = 1.0;

  // Every testbench holds VDD_LOGIC at the corner's level.
  real vdd_logic_min = 0.9;

  // update step
  real step_us = 1.0;

  // State

  real reference_level = 0.0;
  real enabled_s = 0.0;
  real supply_s = 0.0;
  real released_s = 0.0;
  real bridge_diff = 0.0;
  real bridge_rate = 0.0;
  real bridge_common = 0.0;
  real atest_level = 0.0;
  logic [7:0] code_held = 8'h00;
  real ladder_sum = 0.0;
  logic supply_low = 1'b1;
  logic opened = 1'b0;
  logic warned = 1'b0;

  // Nodes, for probing

  real vbg_node, vcm_node, vrefl_node, vdac_node;
  logic power_down, held, clamped;

  // Settling at the piezo and at the present code, then the step shares, set once the parameters
  // are read
  real slew_v_per_ms;
  real dump_rate [0:ANCHORS-1];
  real lag_s [0:ANCHORS-1];
  real tau_s [0:ANCHORS-1];
  real anchor_diff [0:ANCHORS-1];
  real code_release_s, code_dump, code_tau_s, code_lag_share, code_settle_share;
  real reference_share, clamp_share, pulldown_share, precharge_share, gate_share;
  real slew_step;

  // Anchor codes 00, 40 and FF
  function automatic logic [7:0] anchor_code(int k);
    anchor_code = (k == 0) ? 8'h00 : (k == 1) ? 8'h40 : 8'hFF;
  endfunction

  // Parameter file

  // Anchor index of a name such as tau_40_1n_ms, or -1
  function automatic int anchor_index(string name, string prefix, string unit);
    anchor_index = -1;
    for (int k = 0; k < ANCHORS; k++)
      if (name == $sformatf("%s_%02x_%s", prefix, anchor_code(k), unit)) anchor_index = k;
  endfunction

  function automatic bit set_parameter(string name, real value);
    int release_anchor, dump_light, dump_heavy, lag_light, lag_heavy, tau_light, tau_heavy;
    release_anchor = anchor_index(name, "release", "ms");
    dump_light = anchor_index(name, "dump", "1n_ua");
    dump_heavy = anchor_index(name, "dump", "10n_ua");
    lag_light = anchor_index(name, "lag", "1n_us");
    lag_heavy = anchor_index(name, "lag", "10n_us");
    tau_light = anchor_index(name, "tau", "1n_ms");
    tau_heavy = anchor_index(name, "tau", "10n_ms");
    set_parameter = 1'b1;
    if (name == "vbg") vbg = value;
    else if (name == "vcm") vcm = value;
    else if (name == "vcm_vrefl") vcm_vrefl = value;
    else if (name == "ladder_i0") ladder_i[0] = value;
    else if (name == "ladder_i1") ladder_i[1] = value;
    else if (name == "ladder_i2") ladder_i[2] = value;
    else if (name == "ladder_i3") ladder_i[3] = value;
    else if (name == "ladder_i4") ladder_i[4] = value;
    else if (name == "ladder_i5") ladder_i[5] = value;
    else if (name == "ladder_i6") ladder_i[6] = value;
    else if (name == "ladder_i7") ladder_i[7] = value;
    else if (name == "ladder_rf") ladder_rf = value;
    else if (name == "vdac_offset") vdac_offset = value;
    else if (name == "drvp_gain") drvp_gain = value;
    else if (name == "drvp_offset") drvp_offset = value;
    else if (name == "drvn_gain") drvn_gain = value;
    else if (name == "drvn_offset") drvn_offset = value;
    else if (name == "clamp_delay_ms") clamp_delay_ms = value;
    else if (name == "supply_release_ms") supply_release_ms = value;
    else if (name == "clamp_ohm") clamp_ohm = value;
    else if (name == "slew_1n_v_per_ms") slew_1n_v_per_ms = value;
    else if (name == "slew_10n_v_per_ms") slew_10n_v_per_ms = value;
    else if (release_anchor >= 0) release_ms[release_anchor] = value;
    else if (dump_light >= 0) dump_1n_ua[dump_light] = value;
    else if (dump_heavy >= 0) dump_10n_ua[dump_heavy] = value;
    else if (lag_light >= 0) lag_1n_us[lag_light] = value;
    else if (lag_heavy >= 0) lag_10n_us[lag_heavy] = value;
    else if (tau_light >= 0) tau_1n_ms[tau_light] = value;
    else if (tau_heavy >= 0) tau_10n_ms[tau_heavy] = value;
    else if (name == "piezo_nf") piezo_nf = value;
    else if (name == "reference_tau_ms") reference_tau_ms = value;
    else if (name == "pulldown_tau_ms") pulldown_tau_ms = value;
    else if (name == "precharge_tau_us") precharge_tau_us = value;
    else if (name == "gate_tau_us") gate_tau_us = value;
    else if (name == "vdda_rise") vdda_rise = value;
    else if (name == "vdda_fall") vdda_fall = value;
    else if (name == "vdda_reset") vdda_reset = value;
    else if (name == "vdd_logic_min") vdd_logic_min = value;
    else if (name == "step_us") step_us = value;
    else set_parameter = 1'b0;
  endfunction

  task automatic read_parameters(string path);
    string line, name, text, rest;
    integer file, number, equals, count;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "jonpzdrv_channel: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;

      // Drop the comment and skip blank lines
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      name = "";
      count = $sscanf(line, "%s", name);
      if (count < 1) continue;

      // Split at the equals sign
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=" && equals < 0) equals = i;
      if (equals < 1 || equals == line.len() - 1)
        $fatal(1, "jonpzdrv_channel: %s line %0d is not 'name = value': %s", path, number, line);
      rest = "";
      count = $sscanf(line.substr(0, equals - 1), "%s%s", name, rest);
      if (count != 1)
        $fatal(1, "jonpzdrv_channel: %s line %0d has no single name: %s", path, number, line);
      text = line.substr(equals + 1, line.len() - 1);
      rest = "";
      count = $sscanf(text, "%f%s", value, rest);
      if (count != 1)
        $fatal(1, "jonpzdrv_channel: %s line %0d has no single number: %s", path, number, line);
      if (!set_parameter(name, value))
        $fatal(1, "jonpzdrv_channel: %s line %0d names no parameter: %s", path, number, name);
    end
    $fclose(file);
  endtask

  // Check the values that divide or scale time
  task automatic check_parameters;
    logic bad;
    bad = ladder_rf <= 0.0 || slew_1n_v_per_ms <= 0.0 || slew_10n_v_per_ms <= 0.0 || clamp_delay_ms < 0.0 ||
          clamp_delay_ms < 0.0 || supply_release_ms < 0.0 || clamp_ohm <= 0.0 || reference_tau_ms <= 0.0 ||
          pulldown_tau_ms <= 0.0 || precharge_tau_us <= 0.0 || gate_tau_us <= 0.0 || step_us <= 0.0 ||
          vdda_fall > vdda_rise;
    for (int k = 0; k < ANCHORS; k++)
      bad |= release_ms[k] < 0.0 || dump_1n_ua[k] < 0.0 || dump_10n_ua[k] < 0.0 || lag_1n_us[k] <= 0.0 ||
             lag_10n_us[k] <= 0.0 || tau_1n_ms[k] <= 0.0 || tau_10n_ms[k] <= 0.0;
    if (bad) $fatal(1, "jonpzdrv_channel: a time, slew, current, resistance or supply level is out of range");
  endtask

  // Settling at the piezo. The slew is the drivers' own limit in series with the current they
  // push into the piezo, so 1/slew is linear in the capacitance. The dump current, the lag and tau
  // run linearly in the capacitance between the two characterized loads and keep the nearer one's
  // values outside them, because their lines cross zero not far beyond.
  task automatic set_load;
    real share, bounded, ms_per_volt, current;
    if (piezo_nf <= 0.0) $fatal(1, "jonpzdrv_channel: piezo_nf %g is not positive", piezo_nf);
    if ((piezo_nf < LIGHT_NF || piezo_nf > HEAVY_NF) && !warned) begin
      $warning("jonpzdrv_channel: piezo_nf %g lies outside %g nF to %g nF, where the model was checked; %s",
               piezo_nf, LIGHT_NF, HEAVY_NF, "its settling is extrapolated");
      warned = 1'b1;
    end
    share = (piezo_nf - LIGHT_NF) / (HEAVY_NF - LIGHT_NF);
    ms_per_volt = (1.0 - share) / slew_1n_v_per_ms + share / slew_10n_v_per_ms;
    if (ms_per_volt <= 0.0) $fatal(1, "jonpzdrv_channel: no positive slew at %g nF", piezo_nf);
    slew_v_per_ms = 1.0 / ms_per_volt;
    bounded = (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
    for (int k = 0; k < ANCHORS; k++) begin
      current = (1.0 - bounded) * dump_1n_ua[k] + bounded * dump_10n_ua[k];
      lag_s[k] = ((1.0 - bounded) * lag_1n_us[k] + bounded * lag_10n_us[k]) * 1e-6;
      tau_s[k] = ((1.0 - bounded) * tau_1n_ms[k] + bounded * tau_10n_ms[k]) * 1e-3;
      dump_rate[k] = current * 1e-6 / (piezo_nf * 1e-9);
    end
  endtask

  // Equations

  // Share of the way to a target covered in one step of a first-order lag
  function automatic real lag(real step_s, real tau_s);
    lag = 1.0 - $exp(-step_s / tau_s);
  endfunction

  // Current into IOUT at full reference: each leg whose bit is set
  function automatic real ladder_current(logic [7:0] bits);
    ladder_current = 0.0;
    for (int k = 0; k < 8; k++)
      if (bits[k]) ladder_current += ladder_i[k];
  endfunction

  // Settled differential output of a code at full reference
  function automatic real settled_diff(logic [7:0] bits);
    real dac;
    dac = vdac_offset + ladder_rf * ladder_current(bits);
    settled_diff = (drvp_gain + drvn_gain) * dac + drvp_offset - vcm_vrefl - drvn_offset;
  endfunction

  // Release, dump, tau and lag at the present code, linear in its settled output between the anchors
  task automatic set_code_settling(real step_s);
    real target, share, lag_time;
    int low;
    target = settled_diff(code_held);
    low = (target < anchor_diff[1]) ? 0 : 1;
    share = (target - anchor_diff[low]) / (anchor_diff[low + 1] - anchor_diff[low]);
    share = (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
    code_release_s = ((1.0 - share) * release_ms[low] + share * release_ms[low + 1]) * 1e-3;
    code_dump = (1.0 - share) * dump_rate[low] + share * dump_rate[low + 1];
    code_tau_s = (1.0 - share) * tau_s[low] + share * tau_s[low + 1];
    lag_time = (1.0 - share) * lag_s[low] + share * lag_s[low + 1];
    code_lag_share = lag(step_s, lag_time);
    code_settle_share = lag(step_s, code_tau_s);
  endtask

  task automatic set_steps(real step_s);
    for (int k = 0; k < ANCHORS; k++) anchor_diff[k] = settled_diff(anchor_code(k));
    if (!(anchor_diff[0] < anchor_diff[1] && anchor_diff[1] < anchor_diff[2]))
      $fatal(1, "jonpzdrv_channel: the anchor codes' outputs do not rise with the code");
    reference_share = lag(step_s, reference_tau_ms * 1e-3);
    clamp_share = lag(step_s, clamp_ohm * piezo_nf * 1e-9);
    pulldown_share = lag(step_s, pulldown_tau_ms * 1e-3);
    precharge_share = lag(step_s, precharge_tau_us * 1e-6);
    gate_share = lag(step_s, gate_tau_us * 1e-6);
    slew_step = slew_v_per_ms * 1e3 * step_s;
    set_code_settling(step_s);
  endtask

  task update;
    real outp_target, outn_target, diff_target, common_target, want, move, node, level, step_s;
    logic logic_on, precharge, running;
    logic [1:0] select;

    step_s = step_us * 1e-6;

    // Read the logic inputs; without the logic supply PD counts as set and the test mux as off
    logic_on = vdd_logic >= vdd_logic_min;
    power_down = !logic_on || pd !== 1'b0;
    precharge = logic_on && tpre === 1'b1;
    select = (logic_on && !$isunknown(tsel)) ? tsel : 2'b00;
    if (!$isunknown(code) && code !== code_held) begin
      code_held = code;
      ladder_sum = ladder_current(code_held);
      set_code_settling(step_s);
    end

    // Start the references on enable, collapse them in power-down or without a supply
    running = !power_down && vdda >= vdda_reset;
    if (!running) begin
      reference_level = 0.0;
      enabled_s = 0.0;
    end else begin
      reference_level += (1.0 - reference_level) * reference_share;
      enabled_s += step_s;
    end
    vbg_node = vbg * reference_level;
    vcm_node = vcm * reference_level;
    vrefl_node = (vcm - vcm_vrefl) * reference_level;
    vdac_node = vcm_node + vdac_offset * reference_level + ladder_rf * ladder_sum * reference_level;

    // Check the supply with hysteresis and time its return
    if (vdda < vdda_fall) supply_low = 1'b1;
    else if (vdda >= vdda_rise) supply_low = 1'b0;
    if (supply_low || !running) supply_s = 0.0;
    else supply_s += step_s;

    // Release the drivers once the references and the supply are back, and open the clamp later
    held = !running || supply_low || enabled_s < code_release_s ||
           (enabled_s > supply_s && supply_s < supply_release_ms * 1e-3);
    if (held) released_s = 0.0;
    else released_s += step_s;
    clamped = held || released_s < clamp_delay_ms * 1e-3;

    // Bridge targets from the closed-loop drivers
    outp_target = vcm_node + drvp_gain * (vdac_node - vcm_node) + drvp_offset;
    outn_target = vcm_node + vcm_vrefl * reference_level - drvn_gain * (vdac_node - vcm_node) + drvn_offset;
    diff_target = outp_target - outn_target;
    common_target = 0.5 * (outp_target + outn_target);

    if (clamped) begin
      // Short the piezo; the pair rests on the pull-down in power-down, on VCM while held and at the
      // higher driver's level once the drivers are released
      bridge_diff -= bridge_diff * clamp_share;
      bridge_rate = 0.0;
      opened = 1'b0;
      if (power_down) bridge_common -= bridge_common * pulldown_share;
      else if (held) bridge_common += (vcm_node - bridge_common) * reference_share;
      else begin
        level = (outp_target > outn_target) ? outp_target : outn_target;
        bridge_common += (level - bridge_common) * code_settle_share;
      end
    end else begin
      // Start at the dump's rate toward the target when the clamp opens
      if (!opened) begin
        bridge_rate = (diff_target >= bridge_diff) ? code_dump : -code_dump;
        opened = 1'b1;
      end

      // Let the rate lag the loop's slew-limited demand, then move
      want = (diff_target - bridge_diff) / code_tau_s;
      if (want > slew_v_per_ms * 1e3) want = slew_v_per_ms * 1e3;
      if (want < -slew_v_per_ms * 1e3) want = -slew_v_per_ms * 1e3;
      bridge_rate += (want - bridge_rate) * code_lag_share;
      bridge_diff += bridge_rate * step_s;
      move = (common_target - bridge_common) * code_settle_share;
      if (move > slew_step) move = slew_step;
      if (move < -slew_step) move = -slew_step;
      bridge_common += move;
    end

    // Keep the outputs inside the supply
    level = bridge_common + 0.5 * bridge_diff;
    outp = (level < 0.0) ? 0.0 : (level > vdda) ? vdda : level;
    level = bridge_common - 0.5 * bridge_diff;
    outn = (level < 0.0) ? 0.0 : (level > vdda) ? vdda : level;

    // Follow the selected node while TPRE is high, connect its gate once TPRE falls, else hold
    case (select)
      2'b01: node = vbg_node;
      2'b10: node = vrefl_node;
      default: node = vdac_node;
    endcase
    if (select != 2'b00)
      atest_level += (node - atest_level) * (precharge ? precharge_share : gate_share);
    atest = (atest_level < 0.0) ? 0.0 : (atest_level > vdda) ? vdda : atest_level;
  endtask

  // Analog update

  initial begin
    string path;
    real load;
    ladder_i[0] = 7.33011e-9;
    ladder_i[1] = 14.6555e-9;
    ladder_i[2] = 29.3052e-9;
    ladder_i[3] = 58.6018e-9;
    ladder_i[4] = 117.189e-9;
    ladder_i[5] = 234.352e-9;
    ladder_i[6] = 468.654e-9;
    ladder_i[7] = 937.212e-9;
    release_ms = '{0.3924, 0.4128, 0.4735};
    dump_1n_ua = '{17.08, 7.328, 21.49};
    dump_10n_ua = '{15.25, 4.52, 19.91};
    lag_1n_us = '{12.81, 11.09, 15.83};
    lag_10n_us = '{104.6, 102.5, 106.9};
    tau_1n_ms = '{0.1881, 0.1854, 0.1839};
    tau_10n_ms = '{0.1761, 0.1328, 0.1947};
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    if ($value$plusargs("piezo_nf=%f", load)) piezo_nf = load;
    check_parameters;
    set_load;
    set_steps(step_us * 1e-6);
    update;
    forever begin
      #(step_us * 1000.0);
      update;
    end
  end

endmodule
