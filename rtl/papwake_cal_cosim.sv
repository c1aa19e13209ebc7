// papwake_cal behind one input and one output vector, for d_cosim in ngspice.

`timescale 1ns/1ps

module papwake_cal_cosim (
  input  logic [0:3]  inputs,            // clk rst_n en cmp
  output logic [0:13] outputs            // pwr_en_b hold short park eq strobe trim[0:5] ready sat
);

  logic       pwr_en, hold, short, park, eq, strobe, ready, sat;
  logic [5:0] trim;

  papwake_cal engine (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .en     (inputs[2]),
    .cmp    (inputs[3]),
    .pwr_en (pwr_en),
    .hold   (hold),
    .short  (short),
    .park   (park),
    .eq     (eq),
    .strobe (strobe),
    .trim   (trim),
    .ready  (ready),
    .sat    (sat)
  );

  // d_cosim takes the bits of a vector from left to right, so both vectors
  // run upwards and the node lists follow the order of the comments above.
  // The header gate is active low and every level shifter is non-inverting.
  assign outputs = {~pwr_en, hold, short, park, eq, strobe,
                    trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], ready, sat};

endmodule
