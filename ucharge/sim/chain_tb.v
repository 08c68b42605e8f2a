// Four-stage eel_buf chain for the Verilog match (ucharge/sim/verilog_match.py).
// -DCHAIN_ECRL: four ecrl_buf (no PULSE) on the same source. -DCHAIN_EEL_IN: eel_in on
// CK0 fed by a static level D that takes bit c at c*T - T/8 (the middle of CK0's wait
// quarter; bit 0 from the start), then eel_buf on CK1..CK3.
// Digital power clocks at their 50% points: CKi rises at c*T + i*T/4 + T/8 and falls at
// c*T + i*T/4 + 5T/8. PULSEi is high over the 50% points of its edges inside CKi's wait
// quarter. The dual-rail source on the phase before CK0 carries bit c from
// c*T - T/8 to c*T + 3T/8 (A = bit, AB = !bit, both 0 outside).
// Plusargs: +bits=FILE (one bit a line, $readmemb), +cycles=N, +period_ps=P, +out=FILE,
// +pulse_on=M +pulse_off=M (PULSE 50% points, per mille of the wait quarter).
// At the middle of every hold quarter (c*T + i*T/4 + 3T/8) it writes "c i Y YB".
`timescale 1ps/1ps
module chain_tb;
  reg bits [0:4095];
  reg a, ab, d;
  reg [3:0] ck, pl;
  wire [3:0] y, yb;
  integer cycles, period, fd, pon, poff;
  reg [1023:0] bitsfile, outfile;

`ifdef CHAIN_ECRL
  ecrl_buf s0 (.A(a),     .AB(ab),    .CK(ck[0]), .Y(y[0]), .YB(yb[0]));
  ecrl_buf s1 (.A(y[0]),  .AB(yb[0]), .CK(ck[1]), .Y(y[1]), .YB(yb[1]));
  ecrl_buf s2 (.A(y[1]),  .AB(yb[1]), .CK(ck[2]), .Y(y[2]), .YB(yb[2]));
  ecrl_buf s3 (.A(y[2]),  .AB(yb[2]), .CK(ck[3]), .Y(y[3]), .YB(yb[3]));
`else
`ifdef CHAIN_EEL_IN
  eel_in  s0 (.D(d),                  .CK(ck[0]), .PULSE(pl[0]), .Y(y[0]), .YB(yb[0]));
`else
  eel_buf s0 (.A(a),     .AB(ab),    .CK(ck[0]), .PULSE(pl[0]), .Y(y[0]), .YB(yb[0]));
`endif
  eel_buf s1 (.A(y[0]),  .AB(yb[0]), .CK(ck[1]), .PULSE(pl[1]), .Y(y[1]), .YB(yb[1]));
  eel_buf s2 (.A(y[1]),  .AB(yb[1]), .CK(ck[2]), .PULSE(pl[2]), .Y(y[2]), .YB(yb[2]));
  eel_buf s3 (.A(y[2]),  .AB(yb[2]), .CK(ck[3]), .PULSE(pl[3]), .Y(y[3]), .YB(yb[3]));
`endif

  initial begin
    a = 0; ab = 0; d = 0; ck = 0; pl = 0;
    if (!$value$plusargs("bits=%s", bitsfile)) $fatal(1, "no +bits=");
    if (!$value$plusargs("out=%s", outfile)) $fatal(1, "no +out=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("period_ps=%d", period)) $fatal(1, "no +period_ps=");
    if (!$value$plusargs("pulse_on=%d", pon)) $fatal(1, "no +pulse_on=");
    if (!$value$plusargs("pulse_off=%d", poff)) $fatal(1, "no +pulse_off=");
    $readmemb(bitsfile, bits, 0, cycles - 1);
  end

  // Wait until absolute time t (ps); a time already past returns at once.
  task automatic till(input integer t);
    integer now;
    begin
      now = $time;
      if (t > now) #(t - now);
    end
  endtask

  genvar g;
  generate
    for (g = 0; g < 4; g = g + 1) begin : phase
      initial begin : clocks
        integer c, s, q;
        #0;
        q = period / 4;
        for (c = -1; c < cycles; c = c + 1) begin
          s = c * period + g * q;
          if (c >= 0) begin
            till(s + q / 2);      ck[g] = 1;
            till(s + 5 * q / 2);  ck[g] = 0;
          end
          if (s + 3 * q >= 0) begin
            till(s + 3 * q + pon * q / 1000);   pl[g] = 1;
            till(s + 3 * q + poff * q / 1000);  pl[g] = 0;
          end
        end
      end
    end
  endgenerate

  initial begin : source
    integer c, q;
    #0;
    q = period / 4;
    for (c = 0; c < cycles; c = c + 1) begin
      till(c * period - q / 2);  a = bits[c]; ab = !bits[c];
      till(c * period + 3 * q / 2);  a = 0; ab = 0;
    end
  end

  initial begin : level
    integer c, q;
    #0;
    q = period / 4;
    d = bits[0];
    for (c = 1; c < cycles; c = c + 1) begin
      till(c * period - q / 2);  d = bits[c];
    end
  end

  initial begin : sampler
    integer c, i, q;
    #0;
    q = period / 4;
    fd = $fopen(outfile, "w");
    for (c = 0; c < cycles; c = c + 1)
      for (i = 0; i < 4; i = i + 1) begin
        till(c * period + i * q + 3 * q / 2);
        $fdisplay(fd, "%0d %0d %b %b", c, i, y[i], yb[i]);
      end
    $fclose(fd);
    $finish;
  end
endmodule
