// fill_4: filler 4 sites wide (rails, clock tracks, wells); power pins only, no logic.
`timescale 1ns/1ps
module fill_4 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
