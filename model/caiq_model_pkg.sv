`timescale 1ps/1fs

package caiq_model_pkg;

  bit loaded = 0;
  string file_name;
  string keys[$];
  real values[$];

  // f BAND VCTRL HZ
  int osc_band[$];
  real osc_vctrl[$];
  real osc_hz[$];

  // pump VCTRL I_UP I_DN and qnet VCTRL COULOMBS
  real pump_vctrl[$];
  real pump_up[$];
  real pump_dn[$];
  real qnet_vctrl[$];
  real qnet_charge[$];

  // names a parameter file may set, in SI units
  function automatic bit known(string name);
    string names[$];
    names = '{"t_bias", "t_osc", "t_reset", "t_win", "r_tie", "i_leak", "vdd", "pump_headroom",
              "r_filter", "c1", "c2_mim", "c_var", "osc_step", "div_retime_cycles",
              "div_first_cycles", "div_delay", "store_zero", "store_step", "cmp_offset", "t_cmp",
              "arb_offset", "i_trim_step"};
    foreach (names[i])
      if (names[i] == name) return 1;
    return 0;
  endfunction

  function automatic string strip(string line);
    int stop;
    stop = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        stop = i;
        break;
      end
    while (stop > 0 && (line[stop-1] == " " || line[stop-1] == "\t" || line[stop-1] == "\n" || line[stop-1] == "\r"))
      stop--;
    return line.substr(0, stop - 1);
  endfunction

  function automatic bit blank(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t") return 0;
    return 1;
  endfunction

  function automatic void load();
    int fd, count, number;
    string line, text, key, extra;
    real a, b, c;
    if (loaded) return;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "caiq model: no +params=FILE given");
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "caiq model: cannot open parameter file %s", file_name);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      text = strip(line);
      if (text.len() == 0 || blank(text)) continue;
      count = $sscanf(text, "%s", key);
      if (key == "f") begin
        count = $sscanf(text, "%s %f %f %f %s", key, a, b, c, extra);
        if (count != 4 || a != $rtoi(a) || a < 0 || a > 15 || !(c > 0))
          $fatal(1, "caiq model: %s line %0d is not 'f BAND VCTRL HZ': %s", file_name, number, text);
        osc_band.push_back($rtoi(a));
        osc_vctrl.push_back(b);
        osc_hz.push_back(c);
      end else if (key == "pump") begin
        count = $sscanf(text, "%s %f %f %f %s", key, a, b, c, extra);
        if (count != 4 || !(b >= 0) || !(c >= 0))
          $fatal(1, "caiq model: %s line %0d is not 'pump VCTRL I_UP I_DN': %s", file_name, number, text);
        pump_vctrl.push_back(a);
        pump_up.push_back(b);
        pump_dn.push_back(c);
      end else if (key == "qnet") begin
        count = $sscanf(text, "%s %f %f %s", key, a, b, extra);
        if (count != 3)
          $fatal(1, "caiq model: %s line %0d is not 'qnet VCTRL COULOMBS': %s", file_name, number, text);
        qnet_vctrl.push_back(a);
        qnet_charge.push_back(b);
      end else begin
        count = $sscanf(text, "%s %f %s", key, a, extra);
        if (count != 2)
          $fatal(1, "caiq model: %s line %0d is not 'name value': %s", file_name, number, text);
        if (!known(key))
          $fatal(1, "caiq model: %s line %0d sets unknown parameter %s", file_name, number, key);
        foreach (keys[i])
          if (keys[i] == key)
            $fatal(1, "caiq model: %s line %0d sets %s twice", file_name, number, key);
        keys.push_back(key);
        values.push_back(a);
      end
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  function automatic real get(string name);
    load();
    foreach (keys[i])
      if (keys[i] == name) return values[i];
    $fatal(1, "caiq model: %s does not set %s", file_name, name);
    return 0.0;
  endfunction

  // pump and switching-charge tables against vctrl, linear between rows and held
  // flat beyond the ends
  localparam int PUMP_UP = 0, PUMP_DN = 1, QNET = 2;

  function automatic real table_x(int which, int i);
    return which == QNET ? qnet_vctrl[i] : pump_vctrl[i];
  endfunction

  function automatic real table_y(int which, int i);
    case (which)
      PUMP_UP: return pump_up[i];
      PUMP_DN: return pump_dn[i];
      default: return qnet_charge[i];
    endcase
  endfunction

  function automatic int table_size(int which);
    return which == QNET ? qnet_vctrl.size() : pump_vctrl.size();
  endfunction

  function automatic void check_table(int which, string name);
    load();
    if (table_size(which) < 2)
      $fatal(1, "caiq model: %s needs two or more %s rows", file_name, name);
    for (int i = 1; i < table_size(which); i++)
      if (!(table_x(which, i) > table_x(which, i - 1)))
        $fatal(1, "caiq model: %s rows of %s must rise in vctrl", name, file_name);
  endfunction

  function automatic real interpolate(int which, real at);
    int last;
    last = table_size(which) - 1;
    if (at <= table_x(which, 0)) return table_y(which, 0);
    if (at >= table_x(which, last)) return table_y(which, last);
    for (int i = 1; i <= last; i++)
      if (at <= table_x(which, i))
        return table_y(which, i - 1) + (table_y(which, i) - table_y(which, i - 1))
               * (at - table_x(which, i - 1)) / (table_x(which, i) - table_x(which, i - 1));
    return table_y(which, last);
  endfunction

  // seconds to the time unit of a delay
  function automatic real delay(real seconds);
    return seconds * 1e12;
  endfunction

endpackage
