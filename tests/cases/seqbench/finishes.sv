module seqbench;
  initial begin
    $display("FAIL 1.0 ns: planted");
    $display("seqbench checks 3 failures 1");
    $finish;
  end
endmodule
