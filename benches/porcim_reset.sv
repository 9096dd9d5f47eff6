`timescale 1ns / 1ps

// run with +functional or +test
module porcim_reset;

  localparam int SEED = 7;
  localparam int RESET_RISES = 3;
  localparam int FUNCTIONAL_CYCLES = 60;
  localparam int TEST_LIMIT = 200;
  localparam int OUTPUT_BITS = 48;

  logic        CLK = 1'b0;
  logic        RST_N, TEST;
  logic [15:0] A_IN, WLS_IN;
  logic        WEN_IN, DIN_IN;
  logic [5:0]  TH_IN;
  wire         DOUT;
  logic [3:0]  TSEL;
  logic [15:0] A, WLS;
  logic        WEN, DIN;
  logic [5:0]  TH, TCODE;
  logic        PASS, DONE;

  porcim_seq seq (.*);

  always #10 CLK = ~CLK;

  // unknown output bits, each counted once in a run
  wire [OUTPUT_BITS-1:0] outputs = {A, WLS, WEN, DIN, TH, TCODE, PASS, DONE};
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic checking = 1'b0;
  int   rises = 0;
  int   seed = SEED;

  always @(posedge CLK)
    if (checking) begin
      rises++;
      for (int index = 0; index < OUTPUT_BITS; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    end

  // column stand-in for the test run; otherwise DOUT is driven like any other input
  logic column_on = 1'b0;
  logic column_dout, free_dout;

  column_stub column (.CLK, .enable(column_on), .A, .WLS, .WEN, .DIN, .TH, .DOUT(column_dout));

  assign DOUT = column_on ? column_dout : free_dout;

  task automatic unknown_inputs;
    TEST = 'x;
    A_IN = 'x;
    WLS_IN = 'x;
    WEN_IN = 'x;
    DIN_IN = 'x;
    TH_IN = 'x;
    TSEL = 'x;
    free_dout = 'x;
  endtask

  task automatic random_inputs;
    A_IN = $random(seed);
    WLS_IN = $random(seed);
    WEN_IN = $random(seed);
    DIN_IN = $random(seed);
    TH_IN = $random(seed);
    TSEL = $random(seed);
    free_dout = $random(seed);
  endtask

  // power-up with every input unknown, reset released between two rises
  task automatic power_up;
    RST_N = 'x;
    unknown_inputs();
    #5 RST_N = 1'b0;
    repeat (RESET_RISES) @(posedge CLK);
    #3.7 RST_N = 1'b1;
    checking = 1'b1;
  endtask

  // the registers must clear before the next rise
  task automatic reset_between_rises(output logic cleared);
    @(posedge CLK);
    #7 RST_N = 1'b0;
    #1 cleared = outputs === '0;
    @(posedge CLK);
    #5 RST_N = 1'b1;
  endtask

  function automatic string bit_name(input int index);
    if (index >= 32) return $sformatf("A[%0d]", index - 32);
    if (index >= 16) return $sformatf("WLS[%0d]", index - 16);
    if (index == 15) return "WEN";
    if (index == 14) return "DIN";
    if (index >= 8) return $sformatf("TH[%0d]", index - 8);
    if (index >= 2) return $sformatf("TCODE[%0d]", index - 2);
    return index == 1 ? "PASS" : "DONE";
  endfunction

  task automatic report(input string run);
    $display("run = %s", run);
    $display("rises = %0d", rises);
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (unknown[index]) $display("unknown %s", bit_name(index));
    $display("unknown_outputs = %0d", $countones(unknown));
  endtask

  initial begin
    logic cleared;

    if ($test$plusargs("functional")) begin
      power_up();
      TEST = 1'b0;
      random_inputs();
      repeat (FUNCTIONAL_CYCLES) begin
        @(posedge CLK);
        #1 random_inputs();
      end
      reset_between_rises(cleared);
      TEST = 1'b0;
      repeat (10) begin
        @(posedge CLK);
        #1 random_inputs();
      end
      $display("cleared = %0d", cleared);
      report("functional");
    end

    else if ($test$plusargs("test")) begin
      column_on = 1'b1;
      power_up();
      random_inputs();
      TEST = 1'b1;
      TSEL = '0;
      for (int cycle = 0; cycle < TEST_LIMIT && DONE !== 1'b1; cycle++) begin
        @(posedge CLK);
        #1 A_IN = $random(seed);
      end

      // every stored code, then back to functional mode
      for (int select = 0; select < 16; select++) begin
        @(posedge CLK);
        #1 TSEL = select;
      end
      @(posedge CLK);
      $display("test_done = %0d", DONE === 1'b1);
      $display("test_pass = %0d", PASS === 1'b1);
      #1 TEST = 1'b0;
      repeat (5) begin
        @(posedge CLK);
        #1 random_inputs();
        TEST = 1'b0;
      end
      report("test");
    end

    else $display("no run named");
    $finish;
  end

endmodule
