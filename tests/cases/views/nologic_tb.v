// Bench of a cell with no logic (tap, fill_1/2/4): -DCELL=<name>, and -DUSE_POWER_PINS to
// connect its power pins. Writes "ok" to nologic_tb.out once the cell has elaborated.
`timescale 1ns/1ps
module nologic_tb;
  integer f;
`ifdef USE_POWER_PINS
  wire vpwr = 1'b1, vgnd = 1'b0;
  `CELL dut (.VPWR(vpwr), .VGND(vgnd));
`else
  `CELL dut ();
`endif
  initial begin
    f = $fopen("nologic_tb.out");
    #1 $fdisplay(f, "ok");
    $fclose(f);
    $finish;
  end
endmodule
