// Four-stage inv_3v3 chain for the Verilog match (ucharge/sim/verilog_match.py): a static
// level D carries bit c from c*T on (bit 0 from the start), each stage drives the next.
// Plusargs: +bits=FILE (one bit a line, $readmemb), +cycles=N, +period_ps=P, +out=FILE.
// At the middle of every cycle (c*T + T/2) it writes "c i Y" for every stage i.
`timescale 1ps/1ps
module static_tb;
  reg bits [0:4095];
  reg d;
  wire [3:0] y;
  integer cycles, period, fd;
  reg [1023:0] bitsfile, outfile;

  inv_3v3 s0 (.A(d),    .Y(y[0]));
  inv_3v3 s1 (.A(y[0]), .Y(y[1]));
  inv_3v3 s2 (.A(y[1]), .Y(y[2]));
  inv_3v3 s3 (.A(y[2]), .Y(y[3]));

  initial begin
    d = 0;
    if (!$value$plusargs("bits=%s", bitsfile)) $fatal(1, "no +bits=");
    if (!$value$plusargs("out=%s", outfile)) $fatal(1, "no +out=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("period_ps=%d", period)) $fatal(1, "no +period_ps=");
    $readmemb(bitsfile, bits, 0, cycles - 1);
  end

  initial begin : source
    integer c;
    #0;
    d = bits[0];
    for (c = 1; c < cycles; c = c + 1) begin
      #(c * period - $time);  d = bits[c];
    end
  end

  initial begin : sampler
    integer c, i;
    #0;
    fd = $fopen(outfile, "w");
    for (c = 0; c < cycles; c = c + 1) begin
      #(c * period + period / 2 - $time);
      for (i = 0; i < 4; i = i + 1)
        $fdisplay(fd, "%0d %0d %b", c, i, y[i]);
    end
    $fclose(fd);
    $finish;
  end
endmodule
