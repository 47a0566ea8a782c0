`timescale 1ns / 1ps

// production tester around the trim controller, in the compressed timing of the transistor bench:
// one decision per period of the 100 kHz stimulus at a 2 MHz clock. Each code change lands on a
// negative current peak, and the comparator is latched over the half period around the next
// positive peak. The latch is set by the comparator edge itself, since at this clock a narrow
// peak can fall between two clock edges.
module sar_trim_tester (
    input  logic clk,
    input  logic cmp,
    output logic trim5,
    output logic trim4,
    output logic trim3,
    output logic trim2,
    output logic trim1,
    output logic trim0,
    output logic done
);

  localparam int Period = 20;
  localparam int Step = Period;
  // cycle 30 is the negative peak at 15 us
  localparam int FirstStep = 3 * Period / 2;
  // the controller applies a decision three clocks after the strobe edge; strobing that early
  // lands each code change near a negative current peak, where the blocking capacitor takes no step
  localparam int Lead = 3;

  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       strobe = 1'b0;
  logic       above = 1'b0;
  logic       seen = 1'b0;
  logic       window = 1'b0;
  int         cycle = 0;
  logic [5:0] trim;

  kardix_trim dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .strobe(strobe),
      .above(above),
      .trim(trim),
      .done(done)
  );

  assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

  int offset;
  assign offset = (cycle - FirstStep) % Step;

  // comparator latch, cleared while the window is shut
  always @(posedge cmp or negedge window) begin
    if (!window) seen <= 1'b0;
    else seen <= 1'b1;
  end

  always_ff @(posedge clk) begin
    cycle    <= cycle + 1;
    rst_n    <= (cycle >= 4);
    start    <= (cycle >= 8 && cycle < 12);

    if (cycle >= FirstStep && cycle < FirstStep + 6 * Step) begin
      // the window is centred on the positive peak half-way through the step
      window <= (offset >= Period / 4 && offset < 3 * Period / 4);
      if (offset == 3 * Period / 4) above <= seen;
      strobe <= (offset >= Step - Lead - 1);
    end else begin
      window <= 1'b0;
      strobe <= 1'b0;
    end
  end

endmodule
