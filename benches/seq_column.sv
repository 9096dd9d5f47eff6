`timescale 1ns / 1ps

// the column as the sequencer's bench sees it: the product model, with column faults planted on its line
module seq_column (
    input  logic        CLK,
    input  logic [15:0] A,
    input  logic [15:0] WLS,
    input  logic        WEN,
    input  logic        DIN,
    input  logic [5:0]  TH,
    output logic        DOUT
);
  real level_shift [17];  // added to level n, set by the bench
  real shift;
  real line;              // the model's line with its shift

  logic model_dout;

  porcim_model model (.CLK, .A, .WLS, .WEN, .DIN, .TH, .DOUT(model_dout));

  initial begin
    foreach (level_shift[n]) level_shift[n] = 0.0;
    shift = 0.0;
    DOUT = 1'b0;
  end

  // the count is taken when the model takes its inputs
  always @(posedge CLK) begin
    #(model.INPUT_NS);
    shift = level_shift[model.count];
  end

  always @(model.line or shift) line = model.line + shift;

  // the model's own decision rule, on the shifted line
  always @(line or model.threshold)
    DOUT <= #(model.DECISION_NS - model.INPUT_NS) (line - model.threshold > model.OFFSET);

endmodule
