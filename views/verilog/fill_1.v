// fill_1: filler 1 site wide (rails, clock tracks, wells); power pins only, no logic.
`timescale 1ns/1ps
module fill_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
