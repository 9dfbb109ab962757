// Decodes a 6-bit delay code into the three blender thermometers of one delay line.
`timescale 1ns / 1ps

module bigpico_dec (
  input  logic [5:0] code,
  output logic [7:0] te,  // even first-stage blender, phase pe
  output logic [7:0] to,  // odd first-stage blender, phase po
  output logic [7:0] tf   // second-stage blender, weight wf on the odd input
);

  logic [2:0] coarse, fine;
  logic       odd;
  logic [3:0] phase_even, phase_odd, weight;

  assign coarse = code[5:3];
  assign fine   = code[2:0];
  assign odd    = coarse[0];

  // Only the blender that carries no weight moves at a coarse step, so the
  // output never glitches or steps back.
  assign phase_even = {1'b0, coarse} + {3'b000, odd};
  assign phase_odd  = {1'b0, coarse} + 4'd1 - {3'b000, odd};
  assign weight     = odd ? 4'd8 - {1'b0, fine} : {1'b0, fine};

  function automatic logic [7:0] thermometer(input logic [3:0] count);
    for (int i = 0; i < 8; i++) thermometer[i] = (count > 4'(i));
  endfunction

  assign te = thermometer(phase_even);
  assign to = thermometer(phase_odd);
  assign tf = thermometer(weight);

endmodule
