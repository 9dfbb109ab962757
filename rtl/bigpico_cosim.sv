// Controller and both code decoders as one block for ngspice's d_cosim.
`timescale 1ns / 1ps

// Icarus under d_cosim hangs once a bit above 31 of a port changes, so the
// outputs are split into ports of at most 32 bits.
module bigpico_cosim (
  input  logic [4:0]  in,      // {b_first, a_first, pd, start, clk}
  output logic [12:0] result,  // {done, dccb, dcca}
  output logic [23:0] line_a,  // {tfa, toa, tea}
  output logic [23:0] line_b   // {tfb, tob, teb}
);

  logic [5:0] dcca, dccb;
  logic       done;

  bigpico_ctrl controller (
    .clk    (in[0]),
    .start  (in[1]),
    .pd     (in[2]),
    .a_first(in[3]),
    .b_first(in[4]),
    .dcca   (dcca),
    .dccb   (dccb),
    .done   (done)
  );

  bigpico_dec decoder_a (.code(dcca), .te(line_a[7:0]), .to(line_a[15:8]), .tf(line_a[23:16]));
  bigpico_dec decoder_b (.code(dccb), .te(line_b[7:0]), .to(line_b[15:8]), .tf(line_b[23:16]));

  assign result = {done, dccb, dcca};

endmodule
