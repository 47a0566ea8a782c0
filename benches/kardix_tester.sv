`timescale 1ns / 1ps

module kardix_tester (
    input  real  i_load,
    output logic clk,
    output logic rst_n,
    output logic start,
    output logic strobe,
    output logic above,
    output real  inp
);

  localparam real Pi = 3.14159265358979;
  localparam real Vcm = 1.6;
  localparam real Swing = 0.08;
  localparam real Frequency = 100e3;
  localparam real Target = 500e-6;
  localparam real HalfClock = 50.0;
  // clock cycles in one stimulus period
  localparam int Period = 100;
  localparam int Bits = 6;
  // the controller applies a decision three edges after the strobe edge, so strobing that
  // early lands every code change on a current peak, where the blocking capacitor takes no step
  localparam int Lead = 3;

  real    step_ns = 1.0;
  bit     running = 1'b0;
  longint cycle = 0;
  logic   busy = 1'b0;
  int     strobes = 0;
  bit     window = 1'b0;
  real    high = 0.0;
  real    low = 0.0;

  initial begin
    start  = 1'b0;
    strobe = 1'b0;
    above  = 1'b0;
    inp    = Vcm + Swing;
  end

  // rst_n is undriven at power-up and pulled low shortly after, asynchronously to clk
  initial #(HalfClock / 5.0) rst_n = 1'b0;

  // clock: edge number cycle rises at cycle * 100 ns, so phase 0 is a positive stimulus peak
  initial begin
    clk = 1'b0;
    #(HalfClock);
    forever begin
      #(HalfClock);
      cycle = cycle + 1;
      clk = 1'b1;
      #(HalfClock);
      clk = 1'b0;
    end
  end

  // stimulus, written half a step ahead with the value for the model's next step; the model
  // may take its first step before the bench sets its step size, so the grid is taken from the
  // model's first update rather than from time zero
  initial begin
    wait (running);
    @(i_load);
    forever begin
      #(step_ns / 2.0);
      inp = Vcm + Swing * $cos(2.0 * Pi * Frequency * 1e-9 * ($realtime + step_ns / 2.0));
      #(step_ns / 2.0);
    end
  end

  task automatic begin_stimulus(input real step);
    step_ns = step;
    running = 1'b1;
  endtask

  // peak and trough of the load current while the window is open
  always @(i_load)
    if (window) begin
      if (i_load > high) high = i_load;
      if (i_load < low) low = i_load;
    end

  task automatic open_window();
    high   = i_load;
    low    = i_load;
    window = 1'b1;
  endtask

  task automatic wait_cycle(input longint target);
    while (cycle < target) @(posedge clk);
  endtask

  task automatic wait_phase(input int phase);
    do @(posedge clk); while (cycle % Period != phase);
  endtask

  task automatic reset_controller();
    @(posedge clk);
    rst_n <= 1'b0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
  endtask

  // one trim: start, then per bit one period of wait, one period of comparison and a strobe
  task automatic run_trim();
    longint change;

    wait_phase(Period - Lead);
    start <= 1'b1;
    strobes = 0;
    wait_cycle(cycle + Lead);
    change = cycle;
    busy <= 1'b1;
    wait_cycle(change + 1);
    start <= 1'b0;

    repeat (Bits) begin
      wait_cycle(change + Period);
      open_window();
      wait_cycle(change + 2 * Period - Lead - 2);
      window = 1'b0;
      above <= (high > Target);
      wait_cycle(change + 2 * Period - Lead);
      strobe <= 1'b1;
      strobes = strobes + 1;
      wait_cycle(change + 2 * Period);
      change = cycle;
      if (strobes == Bits) busy <= 1'b0;
      wait_cycle(change + 1);
      strobe <= 1'b0;
      above  <= 1'b0;
    end
  endtask

  // steady amplitude from the current edge: settle whole periods, then half the peak-to-peak
  // over a period and a half, so that a peak and a trough lie inside the window
  task automatic measure(input int settle, output real amplitude);
    longint begin_cycle;
    begin_cycle = cycle;
    wait_cycle(begin_cycle + settle * Period);
    open_window();
    wait_cycle(begin_cycle + settle * Period + 3 * Period / 2);
    window = 1'b0;
    amplitude = (high - low) / 2.0;
  endtask

  // strobe and above keep moving after a trim, in a fixed pseudo-random pattern
  task automatic idle_strobes(input int count, inout int seed);
    repeat (count) begin
      @(posedge clk);
      above <= $random(seed) & 1;
      if (cycle % 4 == 0) strobe <= ~strobe;
    end
    @(posedge clk);
    strobe <= 1'b0;
    above  <= 1'b0;
  endtask

endmodule
