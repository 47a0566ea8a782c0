`timescale 1ns / 1ps

// production tester around the trim controller: one code change per two periods of the
// 100 kHz stimulus at a 10 MHz clock, and a peak flag over the period around the middle peak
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

  localparam int Period = 100;
  localparam int Step = 2 * Period;
  localparam int FirstStep = Period;
  // the controller applies a decision three clocks after the strobe edge; strobing that early
  // lands each code change on a current peak, where the blocking capacitor takes no step
  localparam int Lead = 3;

  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       strobe = 1'b0;
  logic       above = 1'b0;
  logic       seen = 1'b0;
  logic [1:0] cmp_sync = 2'b00;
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

  always_ff @(posedge clk) begin
    cycle    <= cycle + 1;
    cmp_sync <= {cmp_sync[0], cmp};
    rst_n    <= (cycle >= 4);
    start    <= (cycle >= 8 && cycle < 12);

    if (cycle >= FirstStep && cycle < FirstStep + 6 * Step) begin
      // the window is centred on the current peak half-way through the step
      if (offset == Period / 2) seen <= cmp_sync[1];
      else if (offset > Period / 2 && offset < 3 * Period / 2) seen <= seen | cmp_sync[1];
      if (offset == Step - Lead - 2) above <= seen;
      strobe <= (offset >= Step - Lead - 1);
    end else begin
      strobe <= 1'b0;
    end
  end

endmodule
