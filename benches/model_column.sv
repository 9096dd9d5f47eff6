`timescale 1ns / 1ps

// the parameters come from model_parameters.svh, which the model bench writes into its run folder
// run with +levels (every level and tap) or +sweep (every count against every code)
module model_column;
  logic        clk = 1'b0;
  logic [15:0] a = '0;
  logic [15:0] wls = '0;
  logic        wen = 1'b0;
  logic        din = 1'b0;
  logic [5:0]  th = '0;
  logic        dout;

  porcim_model #(
`include "model_parameters.svh"
  ) dut (
      .CLK(clk), .A(a), .WLS(wls), .WEN(wen), .DIN(din), .TH(th), .DOUT(dout)
  );

  always #10 clk = ~clk;

  initial begin
    // every row written with ones
    @(negedge clk);
    wls = '1;
    wen = 1'b1;
    din = 1'b1;
    @(negedge clk);
    wls = '0;
    wen = 1'b0;

    if ($test$plusargs("levels")) begin
      for (int count = 0; count <= 16; count++) begin
        a = 16'((32'd1 << count) - 1);
        @(negedge clk);
        $display("level %0d %.9e", count, dut.line);
      end
      for (int code = 0; code < 64; code++) begin
        th = 6'(code);
        @(negedge clk);
        $display("tap %0d %.9e", code, dut.threshold);
      end
    end

    // the decision is read at the next rise, as the sequencer reads it
    else if ($test$plusargs("sweep"))
      for (int count = 0; count <= 16; count++)
        for (int code = 0; code < 64; code++) begin
          a = 16'((32'd1 << count) - 1);
          th = 6'(code);
          @(posedge clk);
          @(posedge clk);
          $display("sweep %0d %0d %0d", count, code, dout);
          @(negedge clk);
        end

    else $display("no run named");
    $finish(0);
  end
endmodule
