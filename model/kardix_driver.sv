`timescale 1ns / 1ps

module kardix_driver (
    input  real        inp,
    input  real        vcm,
    input  real        vrx,
    input  logic [5:0] trim,
    output real        out,
    output real        i_load
);

  // corner parameters, read by load()
  real rtap[0:63];
  real temp_fit;
  real tc1;
  real copy_gain;
  real f_zero;
  real f_pole;
  real r_out;
  real c_out;
  real a2, b2, a3, b3;
  real i_ref;

  // die and bench settings
  real temp_c    = 27.0;
  real die_rtap  = 1.0;
  real die_gain  = 1.0;
  real c_block   = 100e-9;
  real r_load    = 500.0;
  real k_servo   = 1.26e-4;
  real step_ns   = 1.0;
  bit  loaded    = 0;

  // state
  real pole_part = 0.0;
  real x_last    = 0.0;
  real e_out     = 0.0;
  real v_block   = 0.0;
  real i_servo   = 0.0;
  real i_x, i_lin, x, dxdt, i_drive;

  function automatic real r_tap(input logic [5:0] code);
    return rtap[code] * die_rtap * (1.0 + tc1 * (temp_c - temp_fit));
  endfunction

  // one "name value" or "rtap code value" a line, # starts a comment
  task automatic load(input string path);
    int    file, code, count, found, space;
    string line, name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kardix_driver: cannot open %s", path);
    found = 0;
    for (int k = 0; k < 64; k++) rtap[k] = -1.0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count <= 1 || line.substr(0, 0) == "#") continue;
      if (line.substr(0, 4) == "rtap ") begin
        count = $sscanf(line, "rtap %d %f", code, value);
        if (count != 2 || code < 0 || code > 63) $fatal(1, "kardix_driver: bad line %s", line);
        rtap[code] = value;
        continue;
      end
      space = 0;
      while (space < line.len() && line.substr(space, space) != " ") space++;
      name = line.substr(0, space - 1);
      count = $sscanf(line.substr(space, line.len() - 1), "%f", value);
      if (count != 1) $fatal(1, "kardix_driver: bad line %s", line);
      found++;
      if (name == "temp_fit") temp_fit = value;
      else if (name == "tc1") tc1 = value;
      else if (name == "copy_gain") copy_gain = value;
      else if (name == "f_zero") f_zero = value;
      else if (name == "f_pole") f_pole = value;
      else if (name == "r_out") r_out = value;
      else if (name == "c_out") c_out = value;
      else if (name == "a2") a2 = value;
      else if (name == "b2") b2 = value;
      else if (name == "a3") a3 = value;
      else if (name == "b3") b3 = value;
      else if (name == "i_ref") i_ref = value;
      else $fatal(1, "kardix_driver: unknown parameter %s", name);
    end
    $fclose(file);
    if (found != 12) $fatal(1, "kardix_driver: %s gives %0d of 12 parameters", path, found);
    for (int k = 0; k < 64; k++)
      if (rtap[k] <= 0.0) $fatal(1, "kardix_driver: %s has no rtap for code %0d", path, k);
    loaded = 1;
  endtask

  task automatic reset_state();
    pole_part = 0.0;
    x_last    = 0.0;
    e_out     = 0.0;
    v_block   = 0.0;
    i_servo   = 0.0;
  endtask

  // fixed step, backward Euler on the output node; the grid starts at load() so that a step_ns
  // set by the testbench before load() holds from the first step
  always begin
    wait (loaded);
    #(step_ns);

    // an unknown code selects no tap, so the state holds rather than turning to NaN for good
    if (!$isunknown(trim)) begin
      real dt, wp, g_block, g_out, c_over_dt, cb_over_dt, det;
      dt = step_ns * 1e-9;
      wp = 2.0 * 3.14159265358979 * f_pole;

      // X current through the tap, copied with one zero and one pole; the op-amp forces inp - vcm
      // across the tap, and vrx carries only the return current
      i_x = (inp - vcm) / r_tap(trim);
      pole_part += (1.0 - $exp(-wp * dt)) * ((1.0 - f_pole / f_zero) * i_x - pole_part);
      i_lin = die_gain * copy_gain * (f_pole / f_zero * i_x + pole_part);

      // second and third harmonic terms, normalised to i_ref
      x = i_lin / i_ref;
      dxdt = (x - x_last) / dt;
      x_last = x;
      i_drive = i_lin + i_ref * (a2 * x * x + b2 * x * dxdt + a3 * x * x * x + b3 * x * x * dxdt);

      // out node: shunt r_out and c_out, common-mode servo, load behind c_block
      i_servo -= k_servo * e_out * dt;
      g_out = 1.0 / r_out;
      g_block = 1.0 / r_load;
      c_over_dt = c_out / dt;
      cb_over_dt = c_block / dt;
      det = (c_over_dt + g_out + g_block) * (cb_over_dt + g_block) - g_block * g_block;
      e_out = ((c_over_dt * e_out + i_drive + i_servo) * (cb_over_dt + g_block)
               + g_block * cb_over_dt * v_block) / det;
      v_block = (cb_over_dt * v_block + g_block * e_out) / (cb_over_dt + g_block);
      i_load = (e_out - v_block) / r_load;
      out = vcm + e_out;
    end
  end

endmodule
