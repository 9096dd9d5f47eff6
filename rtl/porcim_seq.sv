`timescale 1ns / 1ps

module porcim_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic [15:0] A_IN,
    input  logic [15:0] WLS_IN,
    input  logic        WEN_IN,
    input  logic        DIN_IN,
    input  logic [5:0]  TH_IN,
    input  logic        DOUT,
    input  logic [3:0]  TSEL,
    output logic [15:0] A,
    output logic [15:0] WLS,
    output logic        WEN,
    output logic        DIN,
    output logic [5:0]  TH,
    output logic [5:0]  TCODE,
    output logic        PASS,
    output logic        DONE
);

  typedef enum logic [1:0] {FUNCTIONAL, WRITE, SEARCH, FINISHED} state_t;

  state_t      state;
  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [1:0]  test_sync;
  logic [3:0]  count;
  logic [2:0]  step;
  logic [5:0]  code;
  logic [5:0]  codes [16];
  logic        ordered;

  // reset asserts at once and releases on the second CLK rise, so that no register
  // leaves reset close to a clock edge
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // tester pin, asynchronous to CLK
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) test_sync <= 2'b00;
    else          test_sync <= {test_sync[0], TEST};

  wire test_on = test_sync[1];
  wire [5:0] trial_bit = 6'd1 << step;

  // DOUT arrives late in the cycle, so TH and code are found for a low decision first and
  // DOUT only adds the trial bit at the end; TH is always code | trial_bit in the search
  (* keep *) logic [5:0] th_low, code_low, decided;

  always_comb begin
    th_low   = TH;
    code_low = code;
    decided  = '0;
    if (!test_on)
      th_low = TH_IN;
    else
      case (state)
        FUNCTIONAL: th_low = '0;
        WRITE: begin
          th_low   = 6'd32;
          code_low = '0;
        end
        SEARCH:
          if (step != 3'd0) begin
            th_low  = code | (trial_bit >> 1);
            decided = trial_bit;
          end else if (count != 4'd15) begin
            th_low   = 6'd32;
            code_low = '0;
          end else
            th_low = '0;
        default: ;
      endcase
  end

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      TH   <= '0;
      code <= '0;
    end else begin
      TH   <= th_low | (DOUT ? decided : 6'd0);
      code <= code_low | (DOUT ? decided : 6'd0);
    end

  // a transition at code 0 or 63 counts as not found
  always_comb begin
    ordered = codes[0] != 6'd0 && codes[15] != 6'd63;
    for (int n = 0; n < 15; n++)
      if (codes[n] >= codes[n + 1]) ordered = 1'b0;
  end

  assign TCODE = codes[TSEL];

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state <= FUNCTIONAL;
      count <= '0;
      step  <= '0;
      A     <= '0;
      WLS   <= '0;
      WEN   <= 1'b0;
      DIN   <= 1'b0;
      PASS  <= 1'b0;
      DONE  <= 1'b0;
      for (int n = 0; n < 16; n++) codes[n] <= '0;
    end else if (!test_on) begin
      state <= FUNCTIONAL;
      PASS  <= 1'b0;
      DONE  <= 1'b0;
      A     <= A_IN;
      WLS   <= WLS_IN;
      WEN   <= WEN_IN;
      DIN   <= DIN_IN;
    end else begin
      case (state)

        // ones into every row in one write
        FUNCTIONAL: begin
          state <= WRITE;
          A     <= '0;
          WLS   <= '1;
          WEN   <= 1'b1;
          DIN   <= 1'b1;
          PASS  <= 1'b0;
          DONE  <= 1'b0;
        end

        // first count, first trial
        WRITE: begin
          state <= SEARCH;
          WLS   <= '0;
          WEN   <= 1'b0;
          DIN   <= 1'b0;
          count <= '0;
          step  <= 3'd5;
          A     <= 16'h0001;
        end

        // TH was set a cycle ago, DOUT is that cycle's decision
        SEARCH: begin
          if (step != 3'd0)
            step <= step - 3'd1;
          else begin
            codes[count] <= {code[5:1], DOUT};
            if (count == 4'd15) begin
              state <= FINISHED;
              A     <= '0;
            end else begin
              count <= count + 4'd1;
              step  <= 3'd5;
              A     <= {A[14:0], 1'b1};
            end
          end
        end

        FINISHED: begin
          PASS <= ordered;
          DONE <= 1'b1;
        end

        default: state <= FUNCTIONAL;
      endcase
    end
  end

endmodule
