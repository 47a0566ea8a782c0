`timescale 1ns / 1ps

module kardix_driver_tb;

  localparam int Harmonics = 9;
  localparam real Pi = 3.14159265358979;

  real        inp = 1.6;
  real        vcm = 1.6;
  real        vrx = 1.6;
  logic [5:0] trim = 6'd32;
  real        out;
  real        i_load;

  kardix_driver dut (
      .inp(inp),
      .vcm(vcm),
      .vrx(vrx),
      .trim(trim),
      .out(out),
      .i_load(i_load)
  );

  string  params;
  real    freq = 1e6;
  real    vpk = 0.08;
  real    vrx_mv = 0.0;
  real    temp_c = 27.0;
  int     code = 32;
  int     periods = 12;
  int     points = 1000;
  int     window = 2;
  longint step_ps;
  real    step_s, w, t, level, fundamental, harmonics, mean, hd[1:Harmonics];
  real    re[1:Harmonics];
  real    im[1:Harmonics];

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "kardix_driver_tb: no +params=FILE");
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("vpk=%f", vpk));
    void'($value$plusargs("temp=%f", temp_c));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("vrx_mv=%f", vrx_mv));
    vrx = vcm + vrx_mv * 1e-3;
    if (freq <= 0.0 || code < 0 || code > 63 || periods <= window)
      $fatal(1, "kardix_driver_tb: bad settings");

    // the step is a whole even number of picoseconds, so that the half steps at which inp is
    // driven and i_load is read lie on the time grid; the frequency is snapped to that step
    step_ps = 2 * longint'(1e12 / (freq * points) / 2.0);
    if (step_ps < 2) $fatal(1, "kardix_driver_tb: %g Hz needs a step below 2 ps", freq);
    step_s = step_ps * 1e-12;
    freq = 1.0 / (step_s * points);
    w = 2.0 * Pi * freq;
    for (int h = 1; h <= Harmonics; h++) begin
      re[h] = 0.0;
      im[h] = 0.0;
    end
    mean = 0.0;

    dut.step_ns = step_ps / 1000.0;
    dut.temp_c = temp_c;
    trim = code[5:0];
    dut.load(params);

    // inp for step k is set half a step ahead of it, and i_load of step k is read half a step after
    #(step_ps / 2000.0);
    for (int k = 1; k <= periods * points + 1; k++) begin
      if (k > (periods - window) * points + 1) begin
        t = (k - 1) * step_s;
        mean += i_load;
        for (int h = 1; h <= Harmonics; h++) begin
          re[h] += i_load * $cos(h * w * t);
          im[h] -= i_load * $sin(h * w * t);
        end
      end
      t = k * step_s;
      level = (t < 1e-9) ? t / 1e-9 : 1.0;
      inp = vcm + vpk * $cos(w * t) * level;
      #(step_ps / 1000.0);
    end

    // spectrum of the last window periods
    for (int h = 1; h <= Harmonics; h++)
      hd[h] = 2.0 * $sqrt(re[h] * re[h] + im[h] * im[h]) / (window * points);
    fundamental = hd[1];
    harmonics = 0.0;
    for (int h = 2; h <= Harmonics; h++) harmonics += hd[h] * hd[h];
    $display("model_freq_hz = %.6e", freq);
    $display("model_amp_ua = %.6f", fundamental * 1e6);
    $display("model_thd_pct = %.6e", 100.0 * $sqrt(harmonics) / fundamental);
    $display("model_hd2 = %.6e", hd[2] / fundamental);
    $display("model_hd3 = %.6e", hd[3] / fundamental);
    $display("model_mean_ua = %.6f", mean / (window * points) * 1e6);
    $finish;
  end

endmodule
