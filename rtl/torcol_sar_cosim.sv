// ============================================================================
// torcol_sar_cosim.sv       Sequencer with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps its digital nodes onto the top module's ports in declaration
// order, most significant bit first, so the ports are two vectors. AZ,
// CLAMP, HOLD and PIXRST leave inverted, because the bridges start low at
// the operating point and the analog part inverts them back.
module torcol_sar_cosim (
  input  logic [3:0]  inputs,
  output logic [18:0] outputs
);

  logic clk, pwr_on, test, comp;
  logic az, clamp, hold, pixrst;

  assign {clk, pwr_on, test, comp} = inputs;
  assign outputs[18] = !az;
  assign outputs[17] = !clamp;
  assign outputs[16] = !hold;
  assign outputs[11] = !pixrst;

  torcol_sar sar (
    .clk     (clk),
    .pwr_on  (pwr_on),
    .test    (test),
    .comp    (comp),
    .az      (az),
    .clamp   (clamp),
    .hold    (hold),
    .ph1     (outputs[15]),
    .ph2     (outputs[14]),
    .latch   (outputs[13]),
    .testsel (outputs[12]),
    .pixrst  (pixrst),
    .bits    (outputs[10:6]),
    .code    (outputs[5:1]),
    .valid   (outputs[0])
  );

endmodule
