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

  // Parameters that the model testbench measures, at their typical-corner values until a file
  // replaces them

  // references
  real vbg = 1.19999;
  real vcm = 1.25036;
  real vcm_vrefl = 0.502046;

  // ladder: current of each leg into IOUT at vcm_vrefl, Rf, and VDAC - VCM at code 00
  real ladder_i [0:7];
  real ladder_rf = 267.715e3;
  real vdac_offset = 6.0e-6;

  // closed-loop drivers: OUTP = VCM + drvp_gain (VDAC - VCM) + drvp_offset,
  // OUTN = VCM + (VCM - VREFL) - drvn_gain (VDAC - VCM) + drvn_offset
  real drvp_gain = 2.49933;
  real drvp_offset = 5.444e-3;
  real drvn_gain = 2.49904;
  real drvn_offset = 9.288e-3;

  // Bridge settling into the piezo, characterized at 1 nF and 10 nF. Each time constant is the one
  // with which the bridge, once it has slewed, comes within 0.5 LSB of code FF as late after the
  // clamp's release as the drivers do in their block run, which replays the references' start-up
  // into the real hold. It so covers the drivers' slow tail and the references' arrival after the
  // release.
  localparam real LIGHT_NF = 1.0;
  localparam real HEAVY_NF = 10.0;
  real slew_1n_v_per_ms = 3.0515;
  real slew_10n_v_per_ms = 1.9179;
  real tau_1n_ms = 0.1407;
  real tau_10n_ms = 0.2838;

  // enable edge to the clamp's release, when the piezo starts to move
  real wake_ms = 0.4502;

  // piezo capacitance, set by the parameter, the file or +piezo_nf in that order
  real piezo_nf = PIEZO_NF;

  // Estimates that no testbench measures

  // The references' rise shows only on ATEST before the release, because the bridge waits for the
  // hold and the time constants above hold the references' arrival after it.
  real reference_tau_ms = 0.05;

  // The short and the pull-down act only while the bridge is held, and every wake-up that the
  // testbench compares starts from 0 V.
  real clamp_tau_us = 20.0;
  real pulldown_tau_ms = 0.5;

  // No row of the model reads ATEST.
  real precharge_tau_us = 10.0;
  real gate_tau_us = 2.0;

  // The testbench holds both supplies at the corner's levels, so it never crosses these.
  real vdda_min = 2.7;
  real vdd_logic_min = 0.9;

  // update step
  real step_us = 1.0;

  // State

  real reference_level = 0.0;
  real enabled_s = 0.0;
  real bridge_diff = 0.0;
  real bridge_common = 0.0;
  real atest_level = 0.0;
  logic [7:0] code_held = 8'h00;
  real ladder_sum = 0.0;

  // Nodes, for probing

  real vbg_node, vcm_node, vrefl_node, vdac_node;
  logic power_down, held;

  // Slew and time constant at the piezo, then the step shares of the lags and the slew, set once the
  // parameters are read
  real slew_v_per_ms, tau_ms;
  real reference_share, clamp_share, pulldown_share, settle_share, precharge_share, gate_share;
  real slew_step;

  // Parameter file

  function automatic bit set_parameter(string name, real value);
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
    else if (name == "slew_1n_v_per_ms") slew_1n_v_per_ms = value;
    else if (name == "slew_10n_v_per_ms") slew_10n_v_per_ms = value;
    else if (name == "tau_1n_ms") tau_1n_ms = value;
    else if (name == "tau_10n_ms") tau_10n_ms = value;
    else if (name == "piezo_nf") piezo_nf = value;
    else if (name == "wake_ms") wake_ms = value;
    else if (name == "reference_tau_ms") reference_tau_ms = value;
    else if (name == "clamp_tau_us") clamp_tau_us = value;
    else if (name == "pulldown_tau_ms") pulldown_tau_ms = value;
    else if (name == "precharge_tau_us") precharge_tau_us = value;
    else if (name == "gate_tau_us") gate_tau_us = value;
    else if (name == "vdda_min") vdda_min = value;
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

    // Check the values that divide or scale time
    if (ladder_rf <= 0.0 || tau_1n_ms <= 0.0 || tau_10n_ms <= 0.0 || slew_1n_v_per_ms <= 0.0 ||
        slew_10n_v_per_ms <= 0.0 || wake_ms < 0.0 || reference_tau_ms <= 0.0 || clamp_tau_us <= 0.0 ||
        pulldown_tau_ms <= 0.0 || precharge_tau_us <= 0.0 || gate_tau_us <= 0.0 || step_us <= 0.0)
      $fatal(1, "jonpzdrv_channel: %s holds a time, slew or resistance that is not positive", path);
  endtask

  // Slew and time constant at the piezo. The slew is the drivers' own limit in series with the
  // current they push into the piezo, so 1/slew is linear in the capacitance, and so is the time
  // constant. Both lines run through the two characterized loads.
  task automatic set_load;
    real share, ms_per_volt;
    if (piezo_nf <= 0.0) $fatal(1, "jonpzdrv_channel: piezo_nf %g is not positive", piezo_nf);
    share = (piezo_nf - LIGHT_NF) / (HEAVY_NF - LIGHT_NF);
    ms_per_volt = (1.0 - share) / slew_1n_v_per_ms + share / slew_10n_v_per_ms;
    tau_ms = (1.0 - share) * tau_1n_ms + share * tau_10n_ms;
    if (ms_per_volt <= 0.0 || tau_ms <= 0.0)
      $fatal(1, "jonpzdrv_channel: no positive slew or time constant at %g nF", piezo_nf);
    slew_v_per_ms = 1.0 / ms_per_volt;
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

  task automatic set_steps(real step_s);
    reference_share = lag(step_s, reference_tau_ms * 1e-3);
    clamp_share = lag(step_s, clamp_tau_us * 1e-6);
    pulldown_share = lag(step_s, pulldown_tau_ms * 1e-3);
    settle_share = lag(step_s, tau_ms * 1e-3);
    precharge_share = lag(step_s, precharge_tau_us * 1e-6);
    gate_share = lag(step_s, gate_tau_us * 1e-6);
    slew_step = slew_v_per_ms * 1e3 * step_s;
  endtask

  task update;
    real outp_target, outn_target, diff_target, common_target, move, node, level;
    logic logic_on, precharge;
    logic [1:0] select;

    // Read the logic inputs; without the logic supply PD counts as set and the test mux as off
    logic_on = vdd_logic >= vdd_logic_min;
    power_down = !logic_on || vdda < vdda_min || pd !== 1'b0;
    precharge = logic_on && tpre === 1'b1;
    select = (logic_on && !$isunknown(tsel)) ? tsel : 2'b00;
    if (!$isunknown(code) && code !== code_held) begin
      code_held = code;
      ladder_sum = ladder_current(code_held);
    end

    // Start the references on enable, collapse them in power-down
    if (power_down) begin
      reference_level = 0.0;
      enabled_s = 0.0;
    end else begin
      reference_level += (1.0 - reference_level) * reference_share;
      enabled_s += step_us * 1e-6;
    end
    vbg_node = vbg * reference_level;
    vcm_node = vcm * reference_level;
    vrefl_node = (vcm - vcm_vrefl) * reference_level;
    vdac_node = vcm_node + vdac_offset * reference_level + ladder_rf * ladder_sum * reference_level;

    // Bridge targets from the closed-loop drivers
    outp_target = vcm_node + drvp_gain * (vdac_node - vcm_node) + drvp_offset;
    outn_target = vcm_node + vcm_vrefl * reference_level - drvn_gain * (vdac_node - vcm_node) + drvn_offset;
    diff_target = outp_target - outn_target;
    common_target = 0.5 * (outp_target + outn_target);

    // Hold the bridge shorted and pulled down in power-down and for the wake-up delay
    held = power_down || enabled_s < wake_ms * 1e-3;
    if (held) begin
      bridge_diff -= bridge_diff * clamp_share;
      bridge_common -= bridge_common * pulldown_share;
    end else begin
      // Slew first, then settle with the closed loop's time constant
      move = (diff_target - bridge_diff) * settle_share;
      if (move > slew_step) move = slew_step;
      if (move < -slew_step) move = -slew_step;
      bridge_diff += move;
      move = (common_target - bridge_common) * settle_share;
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
    ladder_i[0] = 7.33135e-9;
    ladder_i[1] = 14.6580e-9;
    ladder_i[2] = 29.3101e-9;
    ladder_i[3] = 58.6117e-9;
    ladder_i[4] = 117.209e-9;
    ladder_i[5] = 234.392e-9;
    ladder_i[6] = 468.734e-9;
    ladder_i[7] = 937.370e-9;
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    if ($value$plusargs("piezo_nf=%f", load)) piezo_nf = load;
    set_load;
    set_steps(step_us * 1e-6);
    update;
    forever begin
      #(step_us * 1000.0);
      update;
    end
  end

endmodule
