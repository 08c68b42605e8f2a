// ecrl_buf model bench: CK as phase CK0 of the phase SDC (rise 5 ns, fall 25 ns, period
// 40 ns), no PULSE; the dual-rail input is set a quarter before CK rises (at 0 in the
// first cycle) and returns to zero a quarter after.
// Data per cycle: 1, 0, invalid (0,0), invalid (1,1), 1.
// Writes every change of Y and YB, and both rails at the middle of each hold (15 ns)
// and wait (35 ns) quarter, to ecrl_buf_tb.out.
`timescale 1ns/1ps
module ecrl_buf_tb;
  reg a = 1'b0, ab = 1'b0, ck = 1'b0;
  wire y, yb;
  integer f, k;
  reg [1:0] data [0:4];
  ecrl_buf dut (.A(a), .AB(ab), .CK(ck), .Y(y), .YB(yb));

  always @(y) if ($realtime > 0) $fdisplay(f, "change %0.4f Y %b", $realtime, y);
  always @(yb) if ($realtime > 0) $fdisplay(f, "change %0.4f YB %b", $realtime, yb);

  initial begin
    f = $fopen("ecrl_buf_tb.out");
    data[0] = 2'b10; data[1] = 2'b01; data[2] = 2'b00; data[3] = 2'b11; data[4] = 2'b10;
    for (k = 0; k < 5; k = k + 1) begin
      {a, ab} = data[k];                        // 40k - 5 (0 in the first cycle)
      #(k == 0 ? 5 : 10) ck = 1'b1;             // 40k + 5
      #10 $fdisplay(f, "hold %0d %b %b", k, y, yb);
      {a, ab} = 2'b00;                          // 40k + 15
      #10 ck = 1'b0;                            // 40k + 25
      #10 $fdisplay(f, "wait %0d %b %b", k, y, yb);   // 40k + 35
    end
    $fclose(f);
    $finish;
  end
endmodule
