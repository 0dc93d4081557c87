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

  // Divider and mux, ideal: no ratio error and no lag
  real comparator_in;

  assign comparator_in = mux_sel ? pad_volts : DIVIDER_RATIO * rail_volts;

  // Comparators, each at its own trip from the table
  for (genvar level = 0; level < 8; level++) begin : comparator
    comparator_model #(
      .TABLE (TABLE),
      .INDEX (level)
    ) model (
      .in_volts (comparator_in),
      .out      (therm[level])
    );
  end

endmodule
