// ============================================================================
// torcol_model_bench.sv     Model conversions of a list of inputs
// ============================================================================

`timescale 1ns / 1ps

module torcol_model_bench;

  parameter real GAIN     = 4.0;
  parameter real MEMORY   = 0.0;
  parameter real DIVISION = 0.55;
  parameter real OFFSET   = 0.0;
  parameter real TAU      = 5.0;
  parameter real STEP4    = -70.4e-3;
  parameter real STEP3    = -35.2e-3;
  parameter real STEP2    = -17.6e-3;
  parameter real STEP1    = -8.8e-3;
  parameter real STEP0    = -4.4e-3;
  parameter real WAKE     = 150.0;
  parameter real RESET    = 0.55;       // column at the pixel reset level

  logic       clk = 1'b0;
  logic       pwr_on;
  logic       test = 1'b0;
  logic       pixrst, valid;
  logic [4:0] code;
  real        col, vstep;

  torcol_channel #(
    .GAIN     (GAIN),
    .MEMORY   (MEMORY),
    .DIVISION (DIVISION),
    .OFFSET   (OFFSET),
    .TAU      (TAU),
    .STEP4    (STEP4),
    .STEP3    (STEP3),
    .STEP2    (STEP2),
    .STEP1    (STEP1),
    .STEP0    (STEP0),
    .WAKE     (WAKE)
  ) channel (
    .col    (col),
    .vstep  (vstep),
    .clk    (clk),
    .pwr_on (pwr_on),
    .test   (test),
    .pixrst (pixrst),
    .code   (code),
    .valid  (valid)
  );

  // --------------------------------------------------------------------------
  // Inputs in mV, one a line
  // --------------------------------------------------------------------------

  real    inputs [$];
  string  path;
  integer file, status;
  real    value;

  initial begin
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs= file given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%f\n", value);
      if (status == 1) inputs.push_back(value);
      else if (!$feof(file)) $fatal(1, "unreadable line in %s", path);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "no inputs in %s", path);
  end

  // --------------------------------------------------------------------------
  // Clock, power and pixel
  // --------------------------------------------------------------------------
  // The first hit lands when the wake preamble releases PIXRST, and each
  // later one when HOLD opens, so that AZ samples it and the PIXRST pulse
  // then lifts the column back to the reset level.

  // PWR_ON starts unknown, so that its fall resets the sequencer.
  always #10 clk = ~clk;

  initial begin
    pwr_on = 1'bx;
    #1 pwr_on = 1'b0;
    #9 pwr_on = 1'b1;
  end

  integer hits = 0;

  initial begin
    col   = RESET;
    vstep = 0.0;
  end

  always @(posedge pixrst) col = RESET;

  always @(negedge pixrst)
    if (hits == 0) begin
      col  = RESET - inputs[0] * 1e-3;
      hits = 1;
    end

  always @(negedge channel.hold)
    if (hits > 0 && hits < inputs.size()) begin
      col  = RESET - inputs[hits] * 1e-3;
      hits = hits + 1;
    end

  // --------------------------------------------------------------------------
  // Results
  // --------------------------------------------------------------------------
  // A result is read when AZ opens in the following conversion, well after
  // the edge that writes it.

  integer conversions = 0;

  always @(negedge channel.az) begin
    if (conversions > 0) begin
      if (valid === 1'b1 && !$isunknown(code))
        $display("conversion %0d input %.4f mV code %0d", conversions - 1,
                 inputs[conversions - 1], code);
      else
        $display("conversion %0d input %.4f mV code -1", conversions - 1,
                 inputs[conversions - 1]);
    end
    if (conversions == inputs.size()) $finish;
    conversions = conversions + 1;
  end

endmodule
