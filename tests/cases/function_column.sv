`timescale 1ns / 1ps

// behavioural column around the function testbench's wrapper, timed as the deck runs it
module function_column;

  localparam real STOP_NS = 2530.0;

  logic        clock = 1'b0;
  logic        decision;
  logic [31:0] rows;
  logic [7:0]  shared;
  logic [15:0] activations, selects;
  logic [5:0]  threshold;
  logic        write_enable, write_data;
  real         first_write_ns = -1.0;

  porcim_function wrapper (.sense({decision, clock}), .rows, .shared);

  for (genvar row = 0; row < 16; row++) begin : pins
    assign activations[row] = rows[31 - row];
    assign selects[row] = rows[15 - row];
  end
  assign write_enable = shared[7];
  assign write_data = shared[6];
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : codes
    assign threshold[bit_index] = shared[5 - bit_index];
  end

  // the deck's clock rises at 0 ns
  initial begin
    #0.05 clock = 1'b1;
    forever #10 clock = ~clock;
  end

  column_stub #(.START(1'b0)) column (.CLK(clock), .enable(1'b1), .A(activations), .WLS(selects), .WEN(write_enable),
                                       .DIN(write_data), .TH(threshold), .DOUT(decision));

  always @(posedge clock) begin
    #1;
    if (write_enable === 1'b1 && first_write_ns < 0) first_write_ns = $realtime - 1.0;
  end

  // the moment the wrapper has printed its figures
  initial begin
    wait (wrapper.step == wrapper.FINISHED);
    $display("report_ns = %0.2f", $realtime);
  end

  initial begin
    #(STOP_NS);
    $display("first_write_ns = %0.2f", first_write_ns);
    $finish;
  end

endmodule
