`timescale 1ns / 1ps

module kardix_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       strobe,
    input  logic       above,
    output logic [5:0] trim,
    output logic       done
);

  // start, strobe and above come from the tester's clock domain
  logic [1:0] start_sync;
  logic [1:0] strobe_sync;
  logic [1:0] above_sync;
  logic       start_last;
  logic       strobe_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync  <= 2'b00;
      strobe_sync <= 2'b00;
      above_sync  <= 2'b00;
      start_last  <= 1'b0;
      strobe_last <= 1'b0;
    end else begin
      start_sync  <= {start_sync[0], start};
      strobe_sync <= {strobe_sync[0], strobe};
      above_sync  <= {above_sync[0], above};
      start_last  <= start_sync[1];
      strobe_last <= strobe_sync[1];
    end
  end

  wire start_rise  = start_sync[1] & ~start_last;
  wire strobe_rise = strobe_sync[1] & ~strobe_last;

  // successive approximation, msb first
  logic       busy;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 6'd32;
      done      <= 1'b0;
      busy      <= 1'b0;
      bit_index <= 3'd5;
    end else if (start_rise) begin
      trim      <= 6'd32;
      done      <= 1'b0;
      busy      <= 1'b1;
      bit_index <= 3'd5;
    end else if (busy && strobe_rise) begin
      // a higher code is more resistance, so the bit stays while the load is above target
      trim[bit_index] <= above_sync[1];
      if (bit_index == 3'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        trim[bit_index - 3'd1] <= 1'b1;
        bit_index <= bit_index - 3'd1;
      end
    end
  end

endmodule
