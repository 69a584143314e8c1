// ============================================================================
// torcol_sar_reset.sv       Sequencer outputs after reset from random states
// ============================================================================

`timescale 1ns / 1ps

module torcol_sar_reset;

  localparam int TRIALS  = 400;
  localparam int OUTPUTS = 19;          // output bits of the sequencer
  localparam int RUNNING = 40;          // cycles checked after each wake

  logic       clk = 1'b0;
  logic       pwr_on;
  logic       test = 1'b0;
  logic       comp = 1'b0;
  logic       az, clamp, hold, ph1, ph2, latch, testsel, pixrst, valid;
  logic [4:0] bits, code;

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

  always #10 clk = ~clk;

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------

  logic [OUTPUTS-1:0] outputs;
  int                 unknown_outputs = 0;
  int                 checks          = 0;

  assign outputs = {az, clamp, hold, ph1, ph2, latch, testsel, pixrst, bits, code, valid};

  function automatic int unknown_now();
    int found;
    found = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(outputs[index])) found++;
    return found;
  endfunction

  task automatic tally(input string where);
    int found;
    found = unknown_now();
    checks++;
    if (found > 0) begin
      unknown_outputs += found;
      $display("unknown %0.2f ns %s: %0d outputs, %b", $realtime, where, found, outputs);
    end
  endtask

  // --------------------------------------------------------------------------
  // Random register contents
  // --------------------------------------------------------------------------
  // Each register bit gets 0, 1 or unknown.

  integer seed = 1;

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic logic [4:0] random_word();
    for (int index = 0; index < 5; index++) random_word[index] = random_level();
  endfunction

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic scramble;
    sequencer.sync_first = random_level();
    sequencer.awake      = random_level();
    sequencer.mode[1]    = random_level();
    sequencer.mode[0]    = random_level();
    for (int index = 0; index < 4; index++) sequencer.count[index] = random_level();
    sequencer.phase      = random_level();
    sequencer.az_rise    = random_level();
    sequencer.clamp_rise = random_level();
    sequencer.hold_rise  = random_level();
    sequencer.ph1_rise   = random_level();
    sequencer.ph2_rise   = random_level();
    sequencer.latch_rise = random_level();
    sequencer.az_fall    = random_level();
    sequencer.clamp_fall = random_level();
    sequencer.hold_fall  = random_level();
    sequencer.ph1_fall   = random_level();
    sequencer.ph2_fall   = random_level();
    sequencer.latch_fall = random_level();
    sequencer.pixrst     = random_level();
    sequencer.testsel    = random_level();
    sequencer.bits       = random_word();
    sequencer.code       = random_word();
    sequencer.valid      = random_level();
  endtask

  // Random TEST and comparator decisions, changed 3 ns after each edge.
  task automatic run_randomly(input int cycles, input logic unknown_decisions);
    repeat (2 * cycles) begin
      @(clk);
      #3;
      test = random_below(2);
      comp = unknown_decisions ? random_level() : random_below(2);
    end
  endtask

  // --------------------------------------------------------------------------
  // Trials
  // --------------------------------------------------------------------------

  int power_up_unknown;

  initial begin
    // Power-up, every register unknown
    pwr_on = 1'bx;
    #0.5;
    power_up_unknown = unknown_now();
    if (power_up_unknown != OUTPUTS)
      $fatal(1, "%0d of %0d outputs unknown at power-up", power_up_unknown, OUTPUTS);
    #0.5 pwr_on = 1'b0;

    for (int trial = 0; trial < TRIALS; trial++) begin
      // State before power-down
      if (trial > 0) begin
        if (trial % 2 == 1) begin
          run_randomly(random_below(60) + 1, 1'b1);
          scramble();
        end else
          run_randomly(random_below(120) + 1, 1'b1);
        #(random_below(200) * 0.1);
        pwr_on = 1'b0;
      end
      #0.01 tally($sformatf("trial %0d power-down", trial));

      // Power-down with the clock running
      repeat (2 * (random_below(4) + 1)) begin
        @(clk);
        #5 tally($sformatf("trial %0d power-down", trial));
      end

      // Wake and run
      #(random_below(150) * 0.1) pwr_on = 1'b1;
      fork
        run_randomly(RUNNING, 1'b0);
        repeat (2 * RUNNING) begin
          @(clk);
          #5 tally($sformatf("trial %0d awake", trial));
        end
      join
    end

    $display("trials %0d, output checks %0d", TRIALS, checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
