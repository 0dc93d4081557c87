// Droop monitor front end model

`timescale 1ns / 1fs

module droop_frontend_model #(
  parameter TABLE = ""
) (
  input  real        rail_volts,
  input  real        pad_volts,
  input  logic       mux_sel,
  output logic [7:0] therm
);

  localparam real DIVIDER_RATIO = 2.0 / 3.0;
  localparam real REF_BOTTOM = 0.64;
  localparam real REF_TOP = 0.8266667;

  // Divider and mux
  real comparator_in;

  assign comparator_in = mux_sel ? pad_volts : DIVIDER_RATIO * rail_volts;

  // Ladder taps and comparators
  for (genvar level = 0; level < 8; level++) begin : comparator
    comparator_model #(
      .TABLE     (TABLE),
      .THRESHOLD (REF_BOTTOM + (REF_TOP - REF_BOTTOM) * level / 7.0)
    ) model (
      .in_volts (comparator_in),
      .out      (therm[level])
    );
  end

endmodule
