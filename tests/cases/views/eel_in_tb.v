// eel_in model bench: CK as phase CK0 of the phase SDC (rise 5 ns, fall 25 ns, period
// 40 ns), PULSE high from 31 to 39 ns of each period; the static input D is set a quarter
// before CK rises (at 0 in the first cycle) and held through the cycle.
// Data per cycle: 1, 0, x, z, 1.
// Writes every change of Y and YB, and both rails at the middle of each hold (15 ns)
// and wait (35 ns) quarter, to eel_in_tb.out.
`timescale 1ns/1ps
module eel_in_tb;
  reg d = 1'b0, ck = 1'b0, p = 1'b0;
  wire y, yb;
  integer f, k;
  reg data [0:4];
  eel_in dut (.D(d), .CK(ck), .PULSE(p), .Y(y), .YB(yb));

  always @(y) if ($realtime > 0) $fdisplay(f, "change %0.4f Y %b", $realtime, y);
  always @(yb) if ($realtime > 0) $fdisplay(f, "change %0.4f YB %b", $realtime, yb);

  initial forever begin
    #31 p = 1'b1;
    #8 p = 1'b0;
    #1;
  end

  initial begin
    f = $fopen("eel_in_tb.out");
    data[0] = 1'b1; data[1] = 1'b0; data[2] = 1'bx; data[3] = 1'bz; data[4] = 1'b1;
    for (k = 0; k < 5; k = k + 1) begin
      d = data[k];                              // 40k - 5 (0 in the first cycle)
      #(k == 0 ? 5 : 10) ck = 1'b1;             // 40k + 5
      #10 $fdisplay(f, "hold %0d %b %b", k, y, yb);
      #10 ck = 1'b0;                            // 40k + 25
      #10 $fdisplay(f, "wait %0d %b %b", k, y, yb);   // 40k + 35
    end
    $fclose(f);
    $finish;
  end
endmodule
