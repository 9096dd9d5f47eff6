`timescale 1ns / 1ps

// Co-simulated around the transistor column in ngspice (d_cosim, Verilator). sense =
// {DOUT, CLK}; rows carries A0..A15 WLS0..WLS15 and shared WEN DIN TH0..TH5, each from its
// top bit down. Verilator hands the 8-bit port over before the 32-bit one whatever their
// order here, so the deck lists shared's nodes first. No port is wider than 32 bits, because
// a 40-bit one came back garbled through d_cosim.
module porcim_function (
    input  logic [1:0]  sense,
    output logic [31:0] rows,
    output logic [7:0]  shared
);

  localparam logic [15:0] PATTERN = 16'b1011_0010_1110_0101;
  // the sequencer's reset synchroniser adds two rises, so the test's write still falls on the
  // rise at 120 ns, where the deck takes its phase edges
  localparam int RESET_CYCLES = 1;
  localparam int TEST_CYCLES = 110;

  logic        CLK, DOUT;
  logic        RST_N, TEST;
  logic [15:0] A_IN, WLS_IN;
  logic        WEN_IN, DIN_IN;
  logic [5:0]  TH_IN;
  logic [15:0] A, WLS;
  logic        WEN, DIN;
  logic [5:0]  TH, TCODE;
  logic        PASS, DONE;

  assign CLK  = sense[0];
  assign DOUT = sense[1];

  porcim_seq seq (
      .CLK, .RST_N, .TEST, .A_IN, .WLS_IN, .WEN_IN, .DIN_IN, .TH_IN, .DOUT,
      .TSEL(4'd0), .A, .WLS, .WEN, .DIN, .TH, .TCODE, .PASS, .DONE
  );

  for (genvar row = 0; row < 16; row++) begin : pins
    assign rows[31 - row] = A[row];
    assign rows[15 - row] = WLS[row];
  end
  assign shared[7] = WEN;
  assign shared[6] = DIN;
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : codes
    assign shared[5 - bit_index] = TH[bit_index];
  end

  typedef enum logic [2:0] {RESET, TESTING, WRITING, READING, REPORT, FINISHED} step_t;

  step_t      step;
  int         cycle;
  int         count;
  int         errors;
  logic       test_pass;
  logic [5:0] read_code;
  logic [1:0] expect_valid;
  logic [1:0] expect_bit;
  logic [3:0] expect_row [2];

  initial begin
    step = RESET;
    cycle = 0;
    count = 0;
    errors = 0;
    test_pass = 1'b0;
    read_code = '0;
    expect_valid = '0;
    expect_bit = '0;
    RST_N = 1'b0;
    TEST = 1'b0;
    A_IN = '0;
    WLS_IN = '0;
    WEN_IN = 1'b0;
    DIN_IN = 1'b0;
    TH_IN = '0;
  end

  // the test mode first, then a pattern written in two cycles and read one row at a time
  always @(posedge CLK) begin
    cycle <= cycle + 1;

    // a read's decision comes back two edges after its inputs were given
    if (expect_valid[1] && DOUT !== expect_bit[1]) begin
      errors <= errors + 1;
      $display("read of row %0d gave %b, not %b", expect_row[1], DOUT, expect_bit[1]);
    end
    expect_valid  <= {expect_valid[0], 1'b0};
    expect_bit    <= {expect_bit[0], 1'b0};
    expect_row[1] <= expect_row[0];

    case (step)
      RESET:
        if (cycle == RESET_CYCLES) begin
          RST_N <= 1'b1;
          TEST  <= 1'b1;
          step  <= TESTING;
        end

      // rows are read against one code below the first transition
      TESTING: begin
        count <= count + 1;
        if (DONE || count > TEST_CYCLES) begin
          test_pass <= DONE && PASS;
          read_code <= TCODE == 6'd0 ? 6'd0 : TCODE - 6'd1;
          TEST  <= 1'b0;
          count <= 0;
          step  <= WRITING;
        end
      end

      // the ones of the pattern in one cycle, its zeros in the next
      WRITING: begin
        WLS_IN <= count == 0 ? PATTERN : ~PATTERN;
        WEN_IN <= 1'b1;
        DIN_IN <= count == 0;
        TH_IN  <= read_code;
        count  <= count + 1;
        if (count == 1) begin
          count <= 0;
          step  <= READING;
        end
      end

      READING: begin
        WLS_IN <= '0;
        WEN_IN <= 1'b0;
        A_IN   <= 16'd1 << count;
        expect_valid[0] <= 1'b1;
        expect_bit[0]   <= PATTERN[count];
        expect_row[0]   <= count[3:0];
        count  <= count + 1;
        if (count == 15) begin
          count <= 0;
          step  <= REPORT;
        end
      end

      REPORT: begin
        A_IN  <= '0;
        count <= count + 1;
        if (count == 2) begin
          for (int index = 0; index < 16; index++)
            $display("c_%0d = %0d", index + 1, seq.codes[index]);
          $display("read_code = %0d", read_code);
          $display("readback_errors = %0d", errors);
          $display("test_pass = %0d", test_pass);
          $display("ok = %0d", errors == 0 && test_pass);
          step <= FINISHED;
        end
      end

      default: ;
    endcase
  end

endmodule
