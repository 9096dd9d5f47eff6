`timescale 1ns / 1ps

module seqbench;

  localparam real PERIOD_NS = 20.0;
  localparam int SEARCH_CYCLES = 96;
  localparam int TEST_TIMEOUT = 120;
  localparam int ABORT_AFTER = 40;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        TEST = 1'b0;
  logic [15:0] A_IN = '0;
  logic [15:0] WLS_IN = '0;
  logic        WEN_IN = 1'b0;
  logic        DIN_IN = 1'b0;
  logic [5:0]  TH_IN = '0;
  logic [3:0]  TSEL = '0;

  logic [15:0] A, WLS;
  logic        WEN, DIN, DOUT;
  logic [5:0]  TH, TCODE;
  logic        PASS, DONE;

  porcim_seq sequencer (
      .CLK, .RST_N, .TEST, .A_IN, .WLS_IN, .WEN_IN, .DIN_IN, .TH_IN, .DOUT, .TSEL,
      .A, .WLS, .WEN, .DIN, .TH, .TCODE, .PASS, .DONE);

  seq_column column (.CLK, .A, .WLS, .WEN, .DIN, .TH, .DOUT);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  int checks = 0;
  int failures = 0;
  int seed = 1;
  real line [17];
  logic [5:0] expected [16];

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  // the model's own tap
  function automatic real tap(input real code);
    return code / 64.0 * column.model.VREF_I;
  endfunction

  // highest code whose tap the line beats past the offset, counted over every code, not searched
  function automatic logic [5:0] transition(input real level);
    logic [5:0] code = '0;
    for (int c = 1; c < 64; c++)
      if (level - column.model.OFFSET > tap(c)) code = c;
    return code;
  endfunction

  function automatic logic ordered;
    ordered = expected[0] != 6'd0 && expected[15] != 6'd63;
    for (int n = 0; n < 15; n++)
      if (expected[n] >= expected[n + 1]) ordered = 1'b0;
  endfunction

  function automatic logic [15:0] ones(input int count);
    return 16'((32'd1 << count) - 1);
  endfunction

  // every task starts and ends at a CLK fall, where inputs change and outputs are read

  task automatic idle_inputs;
    A_IN = '0;
    WLS_IN = '0;
    WEN_IN = 1'b0;
    DIN_IN = 1'b0;
    TH_IN = '0;
  endtask

  task automatic functional(input int cycles, input string phase);
    logic [15:0] a, wls;
    logic wen, din;
    logic [5:0] th;

    for (int k = 0; k <= cycles; k++) begin
      if (k > 0) begin
        @(negedge CLK);
        check(A === a, $sformatf("%s: A %h, driven %h", phase, A, a));
        check(WLS === wls, $sformatf("%s: WLS %h, driven %h", phase, WLS, wls));
        check(WEN === wen && DIN === din, $sformatf("%s: WEN DIN %b%b, driven %b%b", phase, WEN, DIN, wen, din));
        check(TH === th, $sformatf("%s: TH %0d, driven %0d", phase, TH, th));
        check(PASS === 1'b0 && DONE === 1'b0, $sformatf("%s: PASS %b DONE %b", phase, PASS, DONE));
      end
      a = $random(seed);
      wls = $random(seed);
      wen = $random(seed);
      din = $random(seed);
      th = $random(seed);
      A_IN = a;
      WLS_IN = wls;
      WEN_IN = wen;
      DIN_IN = din;
      TH_IN = th;
    end
    @(negedge CLK);
    idle_inputs();
  endtask

  // line of every count with all rows at one, through functional mode
  task automatic measure_levels;
    idle_inputs();
    WLS_IN = '1;
    WEN_IN = 1'b1;
    DIN_IN = 1'b1;
    @(negedge CLK);
    idle_inputs();
    for (int n = 0; n <= 16; n++) begin
      A_IN = ones(n);
      @(negedge CLK);
      #(PERIOD_NS / 2 - 1.0);
      line[n] = column.line;
      @(negedge CLK);
    end
    idle_inputs();
    for (int n = 1; n <= 16; n++)
      expected[n - 1] = transition(line[n]);
  endtask

  task automatic clear_rows;
    WLS_IN = '1;
    WEN_IN = 1'b1;
    DIN_IN = 1'b0;
    @(negedge CLK);
    idle_inputs();
  endtask

  // functional inputs that test mode must ignore
  task automatic foreign_inputs;
    A_IN = 16'h5a5a;
    WLS_IN = 16'h00ff;
    WEN_IN = 1'b0;
    DIN_IN = 1'b1;
    TH_IN = 6'h15;
  endtask

  task automatic run_test(input logic pass_expected, input string phase);
    int cycles = 0;
    int writes = 0;
    int searches = 0;
    logic early_pass = 1'b0;

    clear_rows();
    TEST = 1'b1;
    foreign_inputs();

    // two synchronising rises, then the write
    repeat (2) @(negedge CLK);
    while (DONE !== 1'b1 && cycles < TEST_TIMEOUT) begin
      @(negedge CLK);
      cycles++;
      if (WEN !== 1'b0) begin
        writes++;
        check(cycles == 1 && WLS === '1 && DIN === 1'b1 && A === '0,
              $sformatf("%s: write in cycle %0d with WLS %h DIN %b A %h", phase, cycles, WLS, DIN, A));
      end
      if (A !== '0) searches++;
      if (DONE !== 1'b1 && PASS !== 1'b0) early_pass = 1'b1;
    end

    check(DONE === 1'b1, $sformatf("%s: no DONE in %0d cycles", phase, TEST_TIMEOUT));
    check(writes == 1, $sformatf("%s: %0d write cycles", phase, writes));
    check(searches == SEARCH_CYCLES, $sformatf("%s: %0d search cycles", phase, searches));
    check(!early_pass, $sformatf("%s: PASS before DONE", phase));
    check(PASS === pass_expected, $sformatf("%s: PASS %b, expected %b", phase, PASS, pass_expected));
    for (int n = 0; n < 16; n++) begin
      TSEL = n;
      #1;
      check(TCODE === expected[n], $sformatf("%s: c_%0d %0d, expected %0d (line %0.2f mV)",
                                              phase, n + 1, TCODE, expected[n], line[n + 1] * 1e3));
    end
    @(negedge CLK);
    check(DONE === 1'b1 && PASS === pass_expected, $sformatf("%s: PASS %b DONE %b not held", phase, PASS, DONE));
  endtask

  // TEST falls after DONE: two synchronising rises, then functional mode with the codes kept
  task automatic end_test(input string phase);
    TEST = 1'b0;
    repeat (2) @(negedge CLK);
    functional(8, {phase, ", after TEST fell"});
    for (int n = 0; n < 16; n++) begin
      TSEL = n;
      #1;
      check(TCODE === expected[n], $sformatf("%s: c_%0d %0d not kept after TEST fell", phase, n + 1, TCODE));
    end
    @(negedge CLK);
  endtask

  task automatic start_search;
    clear_rows();
    TEST = 1'b1;
    foreign_inputs();
    repeat (ABORT_AFTER) @(negedge CLK);
    check(A !== '0 && A !== 16'h5a5a && DONE === 1'b0, $sformatf("search not running: A %h DONE %b", A, DONE));
  endtask

  task automatic clear_shifts;
    for (int n = 0; n <= 16; n++) column.level_shift[n] = 0.0;
  endtask

  real nominal [17];
  real lsb;
  string phase;
  int reversed [3] = '{1, 8, 15};

  initial begin
    clear_shifts();

    // reset
    #2 RST_N = 1'b0;
    @(negedge CLK);
    check(A === '0 && WLS === '0 && WEN === 1'b0 && DIN === 1'b0 && TH === '0 && PASS === 1'b0 && DONE === 1'b0,
          "outputs not cleared by reset");
    @(negedge CLK);
    RST_N = 1'b1;

    // the reset synchroniser lets the registers go at the second rise
    repeat (2) @(negedge CLK);
    functional(64, "functional mode");

    // nominal levels
    measure_levels();
    foreach (line[n]) nominal[n] = line[n];
    lsb = tap(1);
    check(ordered(), "nominal levels do not give 16 ordered transitions inside the range");
    $write("nominal codes:");
    foreach (expected[n]) $write(" %0d", expected[n]);
    $display("");
    run_test(1'b1, "nominal");
    end_test("nominal");

    // a level above the next one, at both ends and in the middle
    foreach (reversed[k]) begin
      phase = $sformatf("level %0d above level %0d", reversed[k], reversed[k] + 1);
      column.level_shift[reversed[k]] = nominal[reversed[k] + 1] - nominal[reversed[k]] + 2.0 * lsb;
      measure_levels();
      check(expected[reversed[k] - 1] > expected[reversed[k]], {"planted ", phase, " gives ordered codes"});
      run_test(1'b0, phase);
      end_test(phase);
      clear_shifts();
    end

    // level 1 below tap 1
    column.level_shift[1] = tap(0.5) + column.model.OFFSET - nominal[1];
    measure_levels();
    check(expected[0] == 6'd0, "planted level 1 does not saturate at code 0");
    run_test(1'b0, "level 1 below tap 1");
    end_test("level 1 below tap 1");
    clear_shifts();

    // level 16 above tap 63
    column.level_shift[16] = tap(63.5) + column.model.OFFSET - nominal[16];
    measure_levels();
    check(expected[15] == 6'd63, "planted level 16 does not saturate at code 63");
    run_test(1'b0, "level 16 above tap 63");
    end_test("level 16 above tap 63");
    clear_shifts();

    // TEST falls mid-search
    start_search();
    TEST = 1'b0;
    idle_inputs();
    repeat (2) @(negedge CLK);
    functional(16, "TEST fell mid-search");

    // reset mid-search, TEST low again before the release
    start_search();
    #3 RST_N = 1'b0;
    #1 check(A === '0 && WLS === '0 && WEN === 1'b0 && DIN === 1'b0 && TH === '0 && PASS === 1'b0 && DONE === 1'b0,
             "reset mid-search: outputs not cleared");
    repeat (2) @(negedge CLK);
    TEST = 1'b0;
    RST_N = 1'b1;
    repeat (2) @(negedge CLK);
    functional(16, "reset mid-search");

    // a whole test after the reset
    measure_levels();
    run_test(1'b1, "after the reset");
    end_test("after the reset");

    $display("seqbench checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD_NS * 20000);
    $display("timed out after 20000 cycles");
    $finish;
  end

endmodule
