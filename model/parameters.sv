// Model parameter set
`timescale 1ns/1fs

module model_parameters;
  localparam int MAX_LEVELS = 16;
  localparam int CODES = 32;
  localparam int PUMP_CODES = 16;
  localparam int KEYS = 29;

  string corner;
  real vdd, temp;
  int levels;
  real vctrl_level[MAX_LEVELS];
  real band_vreg[CODES];
  real band_freq[CODES][MAX_LEVELS];
  real icp_sink[PUMP_CODES];
  real icp_source[PUMP_CODES];
  real leak_a;
  real pump_gain_up, pump_gain_dn;
  real r1, c1, c2, r3, c3;
  real pfd_reset_s, window_s;
  real vreg_delay_s, vreg_tau_s, vreg_fast_tau_s, vreg_start_delay_s, vreg_start_tau_s;
  real vreg_creep_share, vreg_creep_tau_s;
  real preset_tau_s, preset_kick_v, preset_kick_s;
  real preset_level[3];
  logic loaded = 1'b0;

  string path;
  string key_name[KEYS];
  bit key_seen[KEYS];
  bit band_seen[CODES];

  // Read one number or stop, refusing a token with anything after the number
  function automatic real number(int fd, string key);
    string token;
    real value;
    int count;
    count = $fscanf(fd, "%s", token);
    if (count == 1) count = $sscanf(token, "%g", value);
    for (int i = 0; i < token.len() && count == 1; i++)
      if (!((token[i] >= "0" && token[i] <= "9") || token[i] == "." || token[i] == "e" || token[i] == "E"
            || token[i] == "+" || token[i] == "-")) count = 0;
    if (count != 1) $fatal(1, "model_params %s: unparsed value '%s' after %s", path, token, key);
    return value;
  endfunction

  task automatic name_keys();
    key_name[0] = "corner";
    key_name[1] = "vdd";
    key_name[2] = "temp";
    key_name[3] = "vctrl_levels";
    key_name[4] = "band";
    key_name[5] = "icp_sink";
    key_name[6] = "icp_source";
    key_name[7] = "leak_a";
    key_name[8] = "r1";
    key_name[9] = "c1";
    key_name[10] = "c2";
    key_name[11] = "r3";
    key_name[12] = "c3";
    key_name[13] = "pfd_reset_s";
    key_name[14] = "window_s";
    key_name[15] = "vreg_delay_s";
    key_name[16] = "vreg_tau_s";
    key_name[17] = "vreg_fast_tau_s";
    key_name[18] = "vreg_start_delay_s";
    key_name[19] = "vreg_start_tau_s";
    key_name[20] = "vreg_creep_share";
    key_name[21] = "vreg_creep_tau_s";
    key_name[22] = "preset_levels";
    key_name[23] = "preset_tau_s";
    key_name[24] = "preset_kick_v";
    key_name[25] = "preset_kick_s";
    key_name[26] = "pump_gain_up";
    key_name[27] = "pump_gain_dn";
    key_name[28] = "end";
  endtask

  function automatic int key_index(string key);
    for (int k = 0; k < KEYS; k++)
      if (key_name[k] == key) return k;
    return -1;
  endfunction

  task automatic read_file();
    int fd, count, index, code;
    string key, rest;

    name_keys();
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model_params: no +model_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params %s: cannot open the file", path);

    // Read key by key until the end mark
    forever begin
      count = $fscanf(fd, "%s", key);
      if (count != 1) $fatal(1, "model_params %s: file ends before its end line", path);
      if (key == "#") begin
        count = $fgets(rest, fd);
        continue;
      end
      index = key_index(key);
      if (index < 0) $fatal(1, "model_params %s: unknown key '%s'", path, key);
      if (key_seen[index] && key != "band") $fatal(1, "model_params %s: key %s given twice", path, key);
      key_seen[index] = 1'b1;
      if (key == "end") break;

      if (key == "corner") begin
        count = $fscanf(fd, "%s", corner);
        if (count != 1) $fatal(1, "model_params %s: corner has no name", path);
      end
      else if (key == "vdd") vdd = number(fd, key);
      else if (key == "temp") temp = number(fd, key);
      else if (key == "vctrl_levels") begin
        levels = int'(number(fd, key));
        if (levels < 3 || levels > MAX_LEVELS)
          $fatal(1, "model_params %s: %0d VCTRL levels, 3 to %0d allowed", path, levels, MAX_LEVELS);
        for (int i = 0; i < levels; i++) vctrl_level[i] = number(fd, key);
      end
      else if (key == "band") begin
        if (!key_seen[key_index("vctrl_levels")])
          $fatal(1, "model_params %s: a band row comes before vctrl_levels", path);
        code = int'(number(fd, key));
        if (code < 0 || code >= CODES) $fatal(1, "model_params %s: band code %0d out of range", path, code);
        if (band_seen[code]) $fatal(1, "model_params %s: band %0d given twice", path, code);
        band_seen[code] = 1'b1;
        band_vreg[code] = number(fd, key);
        for (int i = 0; i < levels; i++) band_freq[code][i] = number(fd, key);
      end
      else if (key == "icp_sink") for (int i = 0; i < PUMP_CODES; i++) icp_sink[i] = number(fd, key);
      else if (key == "icp_source") for (int i = 0; i < PUMP_CODES; i++) icp_source[i] = number(fd, key);
      else if (key == "leak_a") leak_a = number(fd, key);
      else if (key == "pump_gain_up") pump_gain_up = number(fd, key);
      else if (key == "pump_gain_dn") pump_gain_dn = number(fd, key);
      else if (key == "r1") r1 = number(fd, key);
      else if (key == "c1") c1 = number(fd, key);
      else if (key == "c2") c2 = number(fd, key);
      else if (key == "r3") r3 = number(fd, key);
      else if (key == "c3") c3 = number(fd, key);
      else if (key == "pfd_reset_s") pfd_reset_s = number(fd, key);
      else if (key == "window_s") window_s = number(fd, key);
      else if (key == "vreg_delay_s") vreg_delay_s = number(fd, key);
      else if (key == "vreg_tau_s") vreg_tau_s = number(fd, key);
      else if (key == "vreg_fast_tau_s") vreg_fast_tau_s = number(fd, key);
      else if (key == "vreg_start_delay_s") vreg_start_delay_s = number(fd, key);
      else if (key == "vreg_start_tau_s") vreg_start_tau_s = number(fd, key);
      else if (key == "vreg_creep_share") vreg_creep_share = number(fd, key);
      else if (key == "vreg_creep_tau_s") vreg_creep_tau_s = number(fd, key);
      else if (key == "preset_levels") for (int i = 0; i < 3; i++) preset_level[i] = number(fd, key);
      else if (key == "preset_tau_s") preset_tau_s = number(fd, key);
      else if (key == "preset_kick_v") preset_kick_v = number(fd, key);
      else if (key == "preset_kick_s") preset_kick_s = number(fd, key);
      else $fatal(1, "model_params %s: key %s has no reader", path, key);
    end
    $fclose(fd);

    // Require every key and every band
    for (int k = 0; k < KEYS; k++)
      if (!key_seen[k]) $fatal(1, "model_params %s: key %s missing", path, key_name[k]);
    for (int b = 0; b < CODES; b++)
      if (!band_seen[b]) $fatal(1, "model_params %s: band %0d missing", path, b);
  endtask

  // Check ranges
  task automatic check();
    assert (vdd > 0.9 && vdd < 1.5) else $fatal(1, "model_params %s: vdd %g V out of range", path, vdd);
    assert (temp >= -60.0 && temp <= 150.0) else $fatal(1, "model_params %s: temp %g out of range", path, temp);
    for (int i = 0; i < levels; i++) begin
      assert (vctrl_level[i] >= 0.3 - 1e-6 && vctrl_level[i] <= vdd - 0.3 + 1e-6)
        else $fatal(1, "model_params %s: VCTRL level %g V outside 0.3 V to VDD - 0.3 V", path, vctrl_level[i]);
      if (i > 0)
        assert (vctrl_level[i] > vctrl_level[i - 1])
          else $fatal(1, "model_params %s: VCTRL levels do not rise", path);
    end
    for (int b = 0; b < CODES; b++) begin
      assert (band_vreg[b] > 0.2 && band_vreg[b] < vdd)
        else $fatal(1, "model_params %s: band %0d VREG %g V out of range", path, b, band_vreg[b]);
      if (b > 0)
        assert (band_vreg[b] > band_vreg[b - 1])
          else $fatal(1, "model_params %s: VREG does not rise from band %0d to %0d", path, b - 1, b);
      for (int i = 0; i < levels; i++)
        assert (band_freq[b][i] > 1e6 && band_freq[b][i] < 1e10)
          else $fatal(1, "model_params %s: band %0d frequency %g Hz out of range", path, b, band_freq[b][i]);
    end
    for (int i = 0; i < PUMP_CODES; i++)
      assert (icp_sink[i] > 0.0 && icp_sink[i] < 1e-3 && icp_source[i] > 0.0 && icp_source[i] < 1e-3)
        else $fatal(1, "model_params %s: pump current of code %0d out of range", path, i);
    assert (leak_a > -1e-6 && leak_a < 1e-6) else $fatal(1, "model_params %s: leak_a %g A out of range", path, leak_a);
    assert (pump_gain_up > 0.5 && pump_gain_up < 1.5 && pump_gain_dn > 0.5 && pump_gain_dn < 1.5)
      else $fatal(1, "model_params %s: pump gain %g or %g out of range", path, pump_gain_up, pump_gain_dn);
    assert (r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && r3 > 0.0 && c3 > 0.0)
      else $fatal(1, "model_params %s: filter values must be positive", path);
    assert (pfd_reset_s > 0.0 && pfd_reset_s < 5e-9)
      else $fatal(1, "model_params %s: pfd_reset_s %g s out of range", path, pfd_reset_s);
    assert (window_s > 0.0 && window_s < 10e-9)
      else $fatal(1, "model_params %s: window_s %g s out of range", path, window_s);
    assert (vreg_delay_s >= 0.0 && vreg_delay_s < 1e-5)
      else $fatal(1, "model_params %s: vreg_delay_s %g s out of range", path, vreg_delay_s);
    assert (vreg_tau_s > 0.0 && vreg_tau_s < 1e-4)
      else $fatal(1, "model_params %s: vreg_tau_s %g s out of range", path, vreg_tau_s);
    assert (vreg_fast_tau_s > 0.0 && vreg_fast_tau_s <= vreg_tau_s)
      else $fatal(1, "model_params %s: vreg_fast_tau_s %g s out of range", path, vreg_fast_tau_s);
    assert (vreg_start_delay_s >= 0.0 && vreg_start_delay_s < 1e-5)
      else $fatal(1, "model_params %s: vreg_start_delay_s %g s out of range", path, vreg_start_delay_s);
    assert (vreg_start_tau_s > 0.0 && vreg_start_tau_s < 1e-4)
      else $fatal(1, "model_params %s: vreg_start_tau_s %g s out of range", path, vreg_start_tau_s);
    assert (vreg_creep_share > -0.1 && vreg_creep_share < 0.1)
      else $fatal(1, "model_params %s: vreg_creep_share %g out of range", path, vreg_creep_share);
    assert (vreg_creep_tau_s > 0.0 && vreg_creep_tau_s < 0.1)
      else $fatal(1, "model_params %s: vreg_creep_tau_s %g s out of range", path, vreg_creep_tau_s);
    assert (preset_tau_s > 0.0 && preset_tau_s < 1e-4)
      else $fatal(1, "model_params %s: preset_tau_s %g s out of range", path, preset_tau_s);
    assert (preset_kick_v > -0.3 && preset_kick_v < 0.3)
      else $fatal(1, "model_params %s: preset_kick_v %g V out of range", path, preset_kick_v);
    assert (preset_kick_s > 0.0 && preset_kick_s < 1e-7)
      else $fatal(1, "model_params %s: preset_kick_s %g s out of range", path, preset_kick_s);
    for (int i = 0; i < 3; i++)
      assert (preset_level[i] > 0.0 && preset_level[i] < vdd)
        else $fatal(1, "model_params %s: preset level %g V out of range", path, preset_level[i]);
  endtask

  initial begin
    read_file();
    check();
    loaded = 1'b1;
  end
endmodule
