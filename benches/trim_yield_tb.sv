`timescale 1ns / 1ps

module trim_yield_tb;

  import kardix_spread::*;

  localparam real Pi = 3.14159265358979;

  logic       clk;
  logic       rst_n, start, strobe, above, done;
  logic [5:0] trim;
  real        inp, out, i_load;
  real        vcm = 1.6;
  real        vrx = 1.6;

  kardix_trim controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .strobe(strobe),
      .above(above),
      .trim(trim),
      .done(done)
  );

  kardix_driver dut (
      .inp(inp),
      .vcm(vcm),
      .vrx(vrx),
      .trim(trim),
      .out(out),
      .i_load(i_load)
  );

  kardix_tester tester (
      .i_load(i_load),
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .strobe(strobe),
      .above(above),
      .inp(inp)
  );

  int seed;

  task automatic draw_uniform(output real value);
    value = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endtask

  task automatic draw_normal(output real value);
    real first, second;
    draw_uniform(first);
    draw_uniform(second);
    value = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * Pi * second);
  endtask

  // amplitude at the trimmed code, each temperature applied on a current peak
  task automatic judge(input real temp, output real amplitude);
    tester.wait_phase(0);
    dut.temp_c = temp;
    tester.measure(1, amplitude);
  endtask

  initial begin
    string path, result;
    int    dies, file;
    real   step, low, high, rtap, gain, draw;
    real   amplitude_cold, amplitude_room, amplitude_hot;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "trim_yield_tb: no +params=FILE given");
    if (!$value$plusargs("dies=%d", dies)) $fatal(1, "trim_yield_tb: no +dies=N given");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "trim_yield_tb: no +seed=N given");
    if (!$value$plusargs("step_ns=%f", step)) $fatal(1, "trim_yield_tb: no +step_ns=X given");
    if (!$value$plusargs("out=%s", result)) $fatal(1, "trim_yield_tb: no +out=FILE given");
    file = $fopen(result, "w");
    if (file == 0) $fatal(1, "trim_yield_tb: cannot write %s", result);

    dut.step_ns = step;
    tester.begin_stimulus(step);
    dut.load(path);
    low  = rtap_low(dut.tc1, dut.temp_fit);
    high = rtap_high(dut.tc1, dut.temp_fit);
    $fdisplay(file, "run seed %0d dies %0d step_ns %g gain_sigma %g rtap_low %.4f rtap_high %.4f params %s",
              seed, dies, step, GainSigma, low, high, path);

    for (int die = 0; die < dies; die++) begin
      draw_uniform(draw);
      rtap = low + (high - low) * draw;
      draw_normal(draw);
      gain = 1.0 + GainSigma * draw;

      tester.wait_phase(0);
      dut.die_rtap = rtap;
      dut.die_gain = gain;
      dut.temp_c   = 27.0;
      dut.reset_state();
      tester.reset_controller();
      tester.run_trim();

      judge(27.0, amplitude_room);
      judge(0.0, amplitude_cold);
      judge(85.0, amplitude_hot);
      $fdisplay(file, "die %0d rtap %.6f gain %.6f code %0d done %b amp_0 %.6e amp_27 %.6e amp_85 %.6e",
                die, rtap, gain, trim, done, amplitude_cold, amplitude_room, amplitude_hot);
    end

    $fdisplay(file, "end");
    $fclose(file);
    $finish;
  end

endmodule
