// ============================================================================
// torcol_sar.sv             Conversion sequencer and SAR register
// ============================================================================

module torcol_sar (
  input  logic       clk,
  input  logic       pwr_on,
  input  logic       test,
  input  logic       comp,
  output logic       az,
  output logic       clamp,
  output logic       hold,
  output logic       ph1,
  output logic       ph2,
  output logic       latch,
  output logic       testsel,
  output logic       pixrst,
  output logic [4:0] bits,
  output logic [4:0] code,
  output logic       valid
);

  typedef enum logic [1:0] {IDLE, WAKE, CONVERT, CAPTURE} mode_t;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic sync_first, awake;

  always_ff @(posedge clk or negedge pwr_on)
    if (!pwr_on) begin
      sync_first <= 1'b0;
      awake      <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      awake      <= sync_first;
    end

  // --------------------------------------------------------------------------
  // Cycle state
  // --------------------------------------------------------------------------

  mode_t      mode, mode_next;
  logic [3:0] count, count_next;
  logic       start, swap;

  // A change of the test selection moves the input plate of Cs between the
  // column and VSS, a step that the OTA cannot settle within the 20 ns of
  // AZ at slow and fast. The swap therefore enters the last two cycles of
  // the wake preamble, so that AZ is held for 40 ns after it.
  always_comb begin
    mode_next  = mode;
    count_next = count + 4'd1;
    start      = 1'b0;
    swap       = 1'b0;
    case (mode)
      IDLE: begin
        count_next = 4'd0;
        if (awake) mode_next = WAKE;
      end
      WAKE:
        if (count == 4'd9) start = 1'b1;
      CONVERT:
        if (count == 4'd9) begin
          if (testsel && test) begin
            mode_next  = CAPTURE;
            count_next = 4'd0;
          end else if (testsel != test)
            swap = 1'b1;
          else
            start = 1'b1;
        end
      CAPTURE: begin
        count_next = 4'd0;
        if (!test) swap = 1'b1;
      end
    endcase
    if (swap) begin
      mode_next  = WAKE;
      count_next = 4'd8;
    end
    if (start) begin
      mode_next  = CONVERT;
      count_next = 4'd0;
    end
  end

  // --------------------------------------------------------------------------
  // Phase values for each half of the coming cycle
  // --------------------------------------------------------------------------
  // Outputs that move on both edges are the exclusive OR of a rising-edge and
  // a falling-edge register, so only one register input of each gate changes
  // at any edge and the output cannot glitch.
  //
  // AZ opens at 20 ns and the clamp at 30 ns. The OTA needs about 8 ns to
  // settle the step that the AZ switches inject, and the clamp must store
  // that step before PIXRST moves the column at 40 ns.
  //
  // Both CMFB phases stay closed in IDLE and in the first three cycles of
  // the wake preamble, as in power-down, so that VCM and VBN charge the
  // sensing capacitors directly until the bias has settled. With both phases
  // open while the clock was stopped, the output common mode rested about
  // 75 mV low, and its climb during the preamble lifted the column and the
  // photodiode that the first conversion reads.

  logic az_high, clamp_high, hold_high, pulse_high, settle_high;
  logic az_low, clamp_low, hold_low, latch_low, settle_low;

  always_comb begin
    az_high     = 1'b1;
    clamp_high  = 1'b1;
    hold_high   = 1'b1;
    pulse_high  = mode_next != IDLE;
    settle_high = mode_next == IDLE || (mode_next == WAKE && count_next <= 4'd2);
    if (mode_next == CONVERT) begin
      az_high    = count_next == 4'd0;
      clamp_high = count_next <= 4'd1;
      hold_high  = count_next <= 4'd4;
      pulse_high = count_next != 4'd4;
    end
  end

  always_comb begin
    az_low     = 1'b1;
    clamp_low  = 1'b1;
    hold_low   = 1'b1;
    latch_low  = 1'b0;
    settle_low = mode == IDLE || (mode == WAKE && count <= 4'd2);
    if (mode == CONVERT) begin
      az_low    = count == 4'd0;
      clamp_low = count == 4'd0;
      hold_low  = count <= 4'd3;
      latch_low = count >= 4'd5;
    end
  end

  // --------------------------------------------------------------------------
  // Rising edge
  // --------------------------------------------------------------------------

  logic az_rise, clamp_rise, hold_rise, ph1_rise, ph2_rise, latch_rise;
  logic az_fall, clamp_fall, hold_fall, ph1_fall, ph2_fall, latch_fall;
  logic phase, phase_now;

  // A conversion holds nine CMFB pulses, so a free-running phase would give
  // odd and even conversions different CMFB kicks. Every conversion starts
  // on PH1 instead, and PH1 comes twice at the boundary.
  assign phase_now = start ? 1'b0 : phase;

  always_ff @(posedge clk or negedge pwr_on)
    if (!pwr_on) begin
      mode       <= IDLE;
      count      <= 4'd0;
      phase      <= 1'b0;
      az_rise    <= 1'b1;
      clamp_rise <= 1'b1;
      hold_rise  <= 1'b1;
      ph1_rise   <= 1'b1;
      ph2_rise   <= 1'b1;
      latch_rise <= 1'b0;
      pixrst     <= 1'b1;
      testsel    <= 1'b0;
      bits       <= 5'd0;
      code       <= 5'd0;
      valid      <= 1'b0;
    end else begin
      mode       <= mode_next;
      count      <= count_next;
      az_rise    <= az_high ^ az_fall;
      clamp_rise <= clamp_high ^ clamp_fall;
      hold_rise  <= hold_high ^ hold_fall;
      ph1_rise   <= (settle_high || (pulse_high && !phase_now)) ^ ph1_fall;
      ph2_rise   <= (settle_high || (pulse_high && phase_now)) ^ ph2_fall;
      latch_rise <= latch_fall;
      if (pulse_high) phase <= !phase_now;

      // The wake preamble releases PIXRST 140 ns before the first
      // conversion, so that the first pixel integration lasts 160 ns like
      // every later one and collects the same dark signal. The preamble has
      // ten cycles so that this release comes 110 ns after PWR_ON with the
      // clock running at once. At 70 ns the column was still falling as its
      // sink came up, and it pulled the released photodiode down.
      case (mode_next)
        IDLE:    pixrst <= 1'b1;
        WAKE:    pixrst <= count_next <= 4'd2;
        CONVERT: pixrst <= count_next == 4'd2;
        CAPTURE: pixrst <= 1'b0;
      endcase

      // SAR register
      if (mode == CONVERT && count >= 4'd5) begin
        bits[9 - count] <= comp;
        if (count != 4'd9) bits[8 - count] <= 1'b1;
      end
      if (mode_next == CONVERT && count_next == 4'd5) bits <= 5'b10000;

      // Result and test selection
      if (mode == CONVERT && count == 4'd9) begin
        code  <= {bits[4:1], comp};
        valid <= 1'b1;
      end
      if (mode_next == WAKE && (swap || count_next < 4'd8)) testsel <= test;
      if (start) bits <= 5'd0;
    end

  // --------------------------------------------------------------------------
  // Falling edge
  // --------------------------------------------------------------------------

  always_ff @(negedge clk or negedge pwr_on)
    if (!pwr_on) begin
      az_fall    <= 1'b0;
      clamp_fall <= 1'b0;
      hold_fall  <= 1'b0;
      ph1_fall   <= 1'b0;
      ph2_fall   <= 1'b0;
      latch_fall <= 1'b0;
    end else begin
      az_fall    <= az_low ^ az_rise;
      clamp_fall <= clamp_low ^ clamp_rise;
      hold_fall  <= hold_low ^ hold_rise;
      ph1_fall   <= settle_low ^ ph1_rise;
      ph2_fall   <= settle_low ^ ph2_rise;
      latch_fall <= latch_low ^ latch_rise;
    end

  assign az    = az_rise ^ az_fall;
  assign clamp = clamp_rise ^ clamp_fall;
  assign hold  = hold_rise ^ hold_fall;
  assign ph1   = ph1_rise ^ ph1_fall;
  assign ph2   = ph2_rise ^ ph2_fall;
  assign latch = latch_rise ^ latch_fall;

endmodule
