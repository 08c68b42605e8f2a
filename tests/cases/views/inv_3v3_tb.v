// inv_3v3 model bench: A = 0 at 0 ns, 1 at 10, 0 at 20, 1 at 30, 0 at 40 ns; Y sampled
// 5 ns after each change. Writes every change of Y and every sample to inv_3v3_tb.out.
`timescale 1ns/1ps
module inv_3v3_tb;
  reg a;
  wire y;
  integer f, k;
  inv_3v3 dut (.A(a), .Y(y));

  always @(y) if ($realtime > 0) $fdisplay(f, "change %0.4f Y %b", $realtime, y);

  initial begin
    f = $fopen("inv_3v3_tb.out");
    for (k = 0; k < 5; k = k + 1) begin
      a = k % 2;                                // 10k
      #5 $fdisplay(f, "sample %0d %b %b", k, a, y);
      #5;
    end
    $fclose(f);
    $finish;
  end
endmodule
