// Droop logic for d_cosim

`timescale 1ps / 1ps

module droop_logic_cosim (
  input  wire [16:0] in,
  output wire [22:0] out
);

  // One vector each way, because Verilator's vlnggen reorders ports
  droop_logic core (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .test_en    (in[2]),
    .bias_ok    (in[3]),
    .therm      (in[11:4]),
    .count_addr (in[15:12]),
    .count_en   (in[16]),
    .mux_sel    (out[0]),
    .strobe     (out[1]),
    .code       (out[4:2]),
    .direction  (out[5]),
    .overflow   (out[6]),
    .count_data (out[22:7])
  );

endmodule
