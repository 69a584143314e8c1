// ============================================================================
// torcol_channel.sv         Real-number model of the readout channel
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Front end: CDS stage, comparator node, DAC and comparator
// ----------------------------------------------------------------------------
// Voltages in volts, times in ns. The comparator node is CMPP - CMPN.

module torcol_front_end #(
  parameter real GAIN     = 4.0,        // OTA output step over column step
  parameter real MEMORY   = 0.0,        // share of the last output lost at HOLD
  parameter real DIVISION = 0.55,       // comparator node over OTA output
  parameter real OFFSET   = 0.0,        // comparator node at zero input
  parameter real TAU      = 5.0,        // amplify settling time constant
  parameter real STEP4    = -70.4e-3,   // node step of each set DAC bit
  parameter real STEP3    = -35.2e-3,
  parameter real STEP2    = -17.6e-3,
  parameter real STEP1    = -8.8e-3,
  parameter real STEP0    = -4.4e-3,
  parameter real WAKE     = 150.0       // PWR_ON to a valid sample
) (
  input  real        col,
  input  real        vstep,
  input  logic       pwr_on,
  input  logic       az,
  input  logic       clamp,
  input  logic       hold,
  input  logic       latch,
  input  logic       testsel,
  input  logic [4:0] bits,
  output logic       comp
);

  real input_now, input_sampled;
  real output_now, output_target, output_time, output_clamped;
  real swing, swing_last, node_held, node;
  real power_time;
  logic sample_valid;

  // In TEST the tester's step reaches Cf through Ct, a quarter of Cs, so a
  // step on VSTEP counts as a quarter of that step on the column.
  localparam real TEST_RATIO = 0.25;

  assign input_now = testsel ? TEST_RATIO * vstep : col;

  // --------------------------------------------------------------------------
  // Amplify phase settling
  // --------------------------------------------------------------------------
  // The OTA output moves towards GAIN times the input change since AZ
  // opened, as a first-order step from its value at the last event.

  function automatic real settled(input real from, input real target,
                                  input real elapsed);
    settled = target + (from - target) * $exp(-elapsed / TAU);
  endfunction

  task automatic advance;
    output_now  = settled(output_now, output_target, $realtime - output_time);
    output_time = $realtime;
  endtask

  initial begin
    input_sampled  = 0.0;
    output_now     = 0.0;
    output_target  = 0.0;
    output_time    = 0.0;
    output_clamped = 0.0;
    swing_last     = 0.0;
    node_held      = 0.0;
    power_time     = 0.0;
    sample_valid   = 1'b0;
  end

  always @(posedge pwr_on) begin
    power_time = $realtime;
    swing_last = 0.0;
  end

  // AZ tracks the input on Cs and holds the OTA in unity gain, so the
  // sample is the input at the moment AZ opens.
  always @(az or input_now) begin
    advance();
    if (az) begin
      input_sampled = input_now;
      output_now    = 0.0;
      output_target = 0.0;
    end else
      output_target = GAIN * (input_now - input_sampled);
  end

  // --------------------------------------------------------------------------
  // Sampling edges
  // --------------------------------------------------------------------------
  // A sample taken before the bias has woken is not valid, and the
  // comparator then gives unknown decisions for that conversion.

  always @(negedge az)
    sample_valid = pwr_on === 1'b1 && $realtime - power_time >= WAKE;

  always @(negedge clamp) begin
    advance();
    output_clamped = output_now;
  end

  // The OTA output at HOLD falls short by MEMORY times the previous
  // conversion's output, an amplifier memory that the slow corner shows.
  always @(negedge hold) begin
    advance();
    swing      = output_now - output_clamped - MEMORY * swing_last;
    swing_last = swing;
    node_held  = DIVISION * swing + OFFSET;
  end

  always @(negedge pwr_on) sample_valid = 1'b0;

  // --------------------------------------------------------------------------
  // DAC and comparator
  // --------------------------------------------------------------------------

  assign node = node_held + (bits[4] ? STEP4 : 0.0) + (bits[3] ? STEP3 : 0.0)
              + (bits[2] ? STEP2 : 0.0) + (bits[1] ? STEP1 : 0.0)
              + (bits[0] ? STEP0 : 0.0);

  always @(posedge latch) comp = sample_valid ? node > 0.0 : 1'bx;
  always @(negedge latch) comp = 1'b0;
  initial comp = 1'b0;

endmodule

// ----------------------------------------------------------------------------
// Channel: sequencer RTL around the front end
// ----------------------------------------------------------------------------

module torcol_channel #(
  parameter real GAIN     = 4.0,
  parameter real MEMORY   = 0.0,
  parameter real DIVISION = 0.55,
  parameter real OFFSET   = 0.0,
  parameter real TAU      = 5.0,
  parameter real STEP4    = -70.4e-3,
  parameter real STEP3    = -35.2e-3,
  parameter real STEP2    = -17.6e-3,
  parameter real STEP1    = -8.8e-3,
  parameter real STEP0    = -4.4e-3,
  parameter real WAKE     = 150.0
) (
  input  real        col,
  input  real        vstep,
  input  logic       clk,
  input  logic       pwr_on,
  input  logic       test,
  output logic       pixrst,
  output logic [4:0] code,
  output logic       valid
);

  logic       az, clamp, hold, ph1, ph2, latch, testsel, comp;
  logic [4:0] bits;

  torcol_sar sequencer (
    .clk     (clk),
    .pwr_on  (pwr_on),
    .test    (test),
    .comp    (comp),
    .az      (az),
    .clamp   (clamp),
    .hold    (hold),
    .ph1     (ph1),
    .ph2     (ph2),
    .latch   (latch),
    .testsel (testsel),
    .pixrst  (pixrst),
    .bits    (bits),
    .code    (code),
    .valid   (valid)
  );

  torcol_front_end #(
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
  ) front_end (
    .col     (col),
    .vstep   (vstep),
    .pwr_on  (pwr_on),
    .az      (az),
    .clamp   (clamp),
    .hold    (hold),
    .latch   (latch),
    .testsel (testsel),
    .bits    (bits),
    .comp    (comp)
  );

endmodule
