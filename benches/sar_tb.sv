`timescale 1ns / 1ps

module sar_tb;

  import kardix_spread::*;

  localparam real Target = 500e-6;
  localparam int Dies = 11;
  localparam int DieChecks = 8;
  localparam int ResetPoints = 24;
  localparam real Step = 10.0;
  localparam int Expected = 1 + Dies * DieChecks + ResetPoints + 1;
  // simulated-time guard, far beyond the run's own length
  localparam real Limit = 200e6;

  logic       clk;
  logic       tester_rst_n;
  logic       pulse_n = 1'b1;
  logic       rst_n;
  logic       start, strobe, above, done;
  logic [5:0] trim;
  logic [5:0] sweep_code = 6'd32;
  bit         sweeping = 1'b0;
  logic [5:0] model_code;
  real        inp, out, i_load;
  real        vcm = 1.6;
  real        vrx = 1.6;

  assign rst_n = tester_rst_n & pulse_n;
  assign model_code = sweeping ? sweep_code : trim;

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
      .trim(model_code),
      .out(out),
      .i_load(i_load)
  );

  kardix_tester tester (
      .i_load(i_load),
      .clk(clk),
      .rst_n(tester_rst_n),
      .start(start),
      .strobe(strobe),
      .above(above),
      .inp(inp)
  );

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // samplers, mid-cycle
  bit         watch_done = 1'b0;
  int         done_samples, done_high;
  bit         watch_latch = 1'b0;
  logic [5:0] latched;
  int         latch_samples, latch_errors;
  bit         watch_reset = 1'b0;
  int         reset_samples, reset_value_errors;

  task automatic sample_reset();
    reset_samples++;
    // $isunknown of a concatenation reads true in this Icarus, so the two are tested apart
    if ($isunknown(trim) || $isunknown(done)) reset_unknowns++;
    if (rst_n !== 1'b1 && (trim !== 6'd32 || done !== 1'b0)) reset_value_errors++;
  endtask

  always @(negedge clk) begin
    if (watch_done && tester.busy) begin
      done_samples++;
      if (done !== 1'b0) done_high++;
    end
    if (watch_latch) begin
      latch_samples++;
      if (trim !== latched || done !== 1'b1) latch_errors++;
    end
    if (watch_reset) sample_reset();
  end

  // dies
  string die_name[Dies];
  real   die_rtap[Dies];
  real   die_gain[Dies];
  real   die_temp[Dies];
  int    die_end[Dies];

  task automatic set_die(input int index, input string name, input real rtap, input real gain,
                         input real temp, input int end_code);
    die_name[index] = name;
    die_rtap[index] = rtap;
    die_gain[index] = gain;
    die_temp[index] = temp;
    die_end[index]  = end_code;
  endtask

  task automatic build_dies();
    real low, high;
    low  = rtap_low(dut.tc1, dut.temp_fit);
    high = rtap_high(dut.tc1, dut.temp_fit);
    set_die(0, "typical", 1.0, 1.0, 27.0, -1);
    set_die(1, "res_low_cold", low, 1.0, 0.0, -1);
    set_die(2, "res_low", low, 1.0, 27.0, -1);
    set_die(3, "res_low_hot", low, 1.0, 85.0, -1);
    set_die(4, "res_high_cold", high, 1.0, 0.0, -1);
    set_die(5, "res_high", high, 1.0, 27.0, -1);
    set_die(6, "res_high_hot", high, 1.0, 85.0, -1);
    // three sigma of the untrimmed mismatch spread on top of the resistor corners
    set_die(7, "res_low_cold_gain_high", low, 1.0 + 3.0 * GainSigma, 0.0, -1);
    set_die(8, "res_high_hot_gain_low", high, 1.0 - 3.0 * GainSigma, 85.0, -1);
    // beyond the trim range: the code must stop at its end without wrapping
    set_die(9, "beyond_short", 0.65, 1.0, 27.0, 63);
    set_die(10, "beyond_long", 1.45, 1.0, 27.0, 0);
  endtask

  task automatic use_die(input int index);
    tester.wait_phase(0);
    dut.die_rtap = die_rtap[index];
    dut.die_gain = die_gain[index];
    dut.temp_c   = die_temp[index];
    dut.reset_state();
  endtask

  // steady amplitude at every code, each code applied on a peak
  task automatic sweep(output int best, output real best_amplitude);
    real amplitude;
    sweeping = 1'b1;
    best = -1;
    for (int code = 0; code < 64; code++) begin
      tester.wait_phase(0);
      sweep_code = code;
      tester.measure(1, amplitude);
      if (best < 0 || $abs(amplitude - Target) < $abs(best_amplitude - Target)) begin
        best = code;
        best_amplitude = amplitude;
      end
    end
    sweeping = 1'b0;
  endtask

  task automatic trim_once(input string name, input string pass);
    done_samples = 0;
    done_high    = 0;
    watch_done   = 1'b1;
    tester.run_trim();
    watch_done = 1'b0;
    check(done_samples > 0 && done_high == 0,
          $sformatf("%s: done high on %0d of %0d samples during the %s trim", name, done_high,
                    done_samples, pass));
    check(done === 1'b1, $sformatf("%s: done is %b after the sixth strobe of the %s trim", name,
                                   done, pass));
  endtask

  task automatic run_die(input int index, inout int seed);
    int         best;
    real        best_amplitude;
    logic [5:0] final_code;
    string      name;
    name = die_name[index];

    use_die(index);
    sweep(best, best_amplitude);

    tester.reset_controller();
    @(negedge clk);
    check(trim === 6'd32 && done === 1'b0,
          $sformatf("%s: trim %0d and done %b after reset", name, trim, done));

    trim_once(name, "first");
    final_code = trim;
    if (die_end[index] >= 0)
      check(final_code === die_end[index] && best == die_end[index],
            $sformatf("%s: trimmed %0d and best %0d, beyond the range both must be %0d", name,
                      final_code, best, die_end[index]));
    else
      check(!$isunknown(final_code) && final_code <= best + 1 && final_code + 1 >= best,
            $sformatf("%s: trimmed %0d, best %0d", name, final_code, best));
    $display("die %s: die_rtap %.4f, die_gain %.3f, %0.0f C, best code %0d (%.2f uA), trimmed %0d",
             name, die_rtap[index], die_gain[index], die_temp[index], best,
             best_amplitude * 1e6, final_code);

    // strobe and above keep moving after done
    latched       = final_code;
    latch_samples = 0;
    latch_errors  = 0;
    watch_latch   = 1'b1;
    tester.idle_strobes(200, seed);
    watch_latch = 1'b0;
    check(latch_samples > 0 && latch_errors == 0,
          $sformatf("%s: trim or done moved on %0d of %0d samples after done", name,
                    latch_errors, latch_samples));

    trim_once(name, "second");
    check(trim === final_code, $sformatf("%s: second trim gave %0d, first %0d", name, trim,
                                         final_code));
  endtask

  // reset asserted at a pseudo-random point of a trim: on a rising edge, on a falling edge or
  // at an arbitrary picosecond inside the cycle
  task automatic reset_point(input int point, inout int seed);
    int  delay_cycles, hold_cycles;
    real offset, hold_offset;
    delay_cycles = $unsigned($random(seed)) % 1400;
    hold_cycles  = 2 + $unsigned($random(seed)) % 10;
    case (point % 3)
      0: offset = 0.0;
      1: offset = 50.0;
      default: offset = (1 + $unsigned($random(seed)) % 99999) * 1e-3;
    endcase
    hold_offset = (point % 2) ? (1 + $unsigned($random(seed)) % 99999) * 1e-3 : 0.0;

    reset_samples      = 0;
    reset_value_errors = 0;
    @(posedge clk);
    fork
      tester.run_trim();
      begin
        #(delay_cycles * 100.0 + offset);
        pulse_n = 1'b0;
        #0.001;
        sample_reset();
        watch_reset = 1'b1;
        #(hold_cycles * 100.0 + hold_offset);
        pulse_n = 1'b1;
        repeat (30) @(negedge clk);
        watch_reset = 1'b0;
      end
    join
    check(reset_samples > 30 && reset_value_errors == 0,
          $sformatf("reset point %0d (cycle %0d + %.3f ns, held %0d cycles): %0d samples off 32 and low",
                    point, delay_cycles, offset, hold_cycles, reset_value_errors));
  endtask

  initial begin
    string path;
    int    seed;
    logic [5:0] typical_code;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_tb: no +params=FILE given");
    seed = 5;
    dut.step_ns = Step;
    tester.begin_stimulus(Step);
    dut.load(path);
    build_dies();

    // power-up: rst_n pulled low by the tester, sampled every cycle until and after release
    reset_samples      = 0;
    reset_value_errors = 0;
    watch_reset        = 1'b1;
    repeat (8) @(posedge clk);
    tester.reset_controller();
    repeat (30) @(negedge clk);
    watch_reset = 1'b0;
    check(reset_samples > 30 && reset_value_errors == 0,
          $sformatf("power-up: %0d of %0d samples with trim off 32 or done high while reset",
                    reset_value_errors, reset_samples));

    for (int index = 0; index < Dies; index++) begin
      run_die(index, seed);
      if (index == 0) typical_code = trim;
    end

    use_die(0);
    for (int point = 0; point < ResetPoints; point++) reset_point(point, seed);

    // a clean trim after the resets
    tester.reset_controller();
    tester.run_trim();
    check(trim === typical_code && done === 1'b1,
          $sformatf("typical die after the resets: trimmed %0d, done %b, earlier %0d", trim, done,
                    typical_code));

    $display("checks made: %0d of %0d", checks, Expected);
    if (checks != Expected) begin
      failures++;
      $display("FAIL the bench made %0d checks, not %0d", checks, Expected);
    end
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #(Limit);
    $display("FAIL simulated time reached %.0f ns before the bench ended", Limit);
    $display("failures = %0d", failures + 1);

    // the reset test may not have run to its end, so its count cannot pass
    $display("reset_unknowns = %0d", reset_unknowns + 1);
    $finish;
  end

endmodule
