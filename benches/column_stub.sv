`timescale 1ns / 1ps

// behavioural column for the logic benches: cells start unknown, the decision follows 15 ns after the rise
module column_stub #(
    parameter logic START = 1'bx  // DOUT before the first decision
) (
    input  logic        CLK,
    input  logic        enable,
    input  logic [15:0] A,
    input  logic [15:0] WLS,
    input  logic        WEN,
    input  logic        DIN,
    input  logic [5:0]  TH,
    output logic        DOUT
);
  logic [15:0] weights = 'x;

  initial DOUT = START;

  always @(posedge CLK)
    if (enable) begin
      #1;
      if (WEN === 1'b1)
        for (int row = 0; row < 16; row++)
          if (WLS[row] === 1'b1) weights[row] = DIN;
          else if (WLS[row] !== 1'b0) weights[row] = 1'bx;
      #14 DOUT = above(A & weights, TH);
    end

  // levels 4.8 codes plus 2.83 codes a count, taps at the code plus one half
  function automatic logic above(input logic [15:0] products, input logic [5:0] code);
    logic [4:0] count;
    count = '0;
    for (int row = 0; row < 16; row++) count += products[row];
    if ((^{count, code}) === 1'bx) above = 1'bx;
    else above = 480 + 283 * int'(count) > 100 * int'(code) + 50;
  endfunction

endmodule
