// ============================================================================
// torcol_sar_bench.sv       Self-checking sequencer bench on the model
// ============================================================================

`timescale 1ns / 1ps

module torcol_sar_bench;

  localparam real RESET      = 0.55;    // column at the pixel reset level
  localparam real LSB        = 2.0e-3;  // column step of one code
  localparam real FILLER     = 33.0;    // mid-code input once a list is used up
  localparam real TEST_RATIO = 0.25;    // Ct over Cs, column step per VSTEP step
  localparam int  CYCLES     = 20000;   // clock cycles before the bench gives up

  logic       clk  = 1'b0;
  logic       pwr_on;
  logic       test = 1'b0;
  logic       pixrst, valid;
  logic [4:0] code;
  real        col   = RESET;
  real        vstep = 0.0;

  torcol_channel channel (
    .col    (col),
    .vstep  (vstep),
    .clk    (clk),
    .pwr_on (pwr_on),
    .test   (test),
    .pixrst (pixrst),
    .code   (code),
    .valid  (valid)
  );

  always #10 clk = ~clk;

  // --------------------------------------------------------------------------
  // Conversion timing
  // --------------------------------------------------------------------------
  // One digit a half cycle of 10 ns, in pairs by count from the rising edge
  // that starts the conversion.

  // count               0  1  2  3  4  5  6  7  8  9
  string az_table     = "11 00 00 00 00 00 00 00 00 00";
  string clamp_table  = "11 10 00 00 00 00 00 00 00 00";
  string hold_table   = "11 11 11 11 10 00 00 00 00 00";
  string pixrst_table = "00 00 11 00 00 00 00 00 00 00";
  string ph1_table    = "10 00 10 00 00 10 00 10 00 10";
  string ph2_table    = "00 10 00 10 00 00 10 00 10 00";
  string latch_table  = "00 00 00 00 00 01 01 01 01 01";

  function automatic logic level(input string row, input int half_cycle);
    int seen;
    seen = 0;
    for (int index = 0; index < row.len(); index++)
      if (row[index] != " ") begin
        if (seen == half_cycle) return row[index] == "1";
        seen++;
      end
    return 1'bx;
  endfunction

  task automatic check_table(input string name, input string row);
    int seen;
    seen = 0;
    for (int index = 0; index < row.len(); index++)
      if (row[index] == "0" || row[index] == "1") seen++;
      else if (row[index] != " ") $fatal(1, "timing row %s holds '%s'", name, row[index]);
    if (seen != 20) $fatal(1, "timing row %s has %0d half cycles, not 20", name, seen);
  endtask

  // --------------------------------------------------------------------------
  // Failures
  // --------------------------------------------------------------------------

  int failures = 0;

  task automatic failure(input string where, input string what);
    failures++;
    $display("fail %0.2f ns %s: %s", $realtime, where, what);
  endtask

  task automatic check(input string where, input string name, input logic actual,
                       input logic expected);
    if (actual !== expected)
      failure(where, $sformatf("%s %b, expected %b", name, actual, expected));
  endtask

  // --------------------------------------------------------------------------
  // Expected sequence
  // --------------------------------------------------------------------------
  // The bench keeps its own place in the sequence from PWR_ON and TEST alone.
  // PWR_ON passes two synchroniser flops, and the preamble starts at the
  // third rising edge after it rises.

  typedef enum {POWER_DOWN, SYNCHRONISE, PREAMBLE, CONVERSION, CAPTURE} stage_t;

  stage_t     stage = POWER_DOWN;
  int         count = 0;
  int         conversions = 0;
  logic       expected_testsel = 1'b0;
  logic       expected_valid   = 1'b0;
  logic [4:0] expected_code    = 5'd0;
  logic [4:0] decisions;
  real        input_sampled, input_held;
  int         ideal_code;
  logic       ideal_due = 1'b0;
  int         ideal_checks = 0;
  logic       code_seen [32];
  int         cycles = 0;
  event       conversion_start, conversion_end;

  task automatic enter_preamble(input int first);
    stage            = PREAMBLE;
    count            = first;
    expected_testsel = test;
  endtask

  task automatic enter_conversion;
    stage = CONVERSION;
    count = 0;
    conversions++;
    -> conversion_start;
  endtask

  task automatic finish_conversion;
    real steps;
    expected_code  = decisions;
    expected_valid = 1'b1;
    steps          = $floor((input_held - input_sampled) / LSB);
    ideal_code     = steps < 0.0 ? 0 : steps > 31.0 ? 31 : int'(steps);
    ideal_due      = 1'b1;
    if (expected_testsel && test) begin
      stage = CAPTURE;
      count = 0;
    end else if (expected_testsel != test)
      enter_preamble(8);
    else
      enter_conversion();
    -> conversion_end;
  endtask

  always @(posedge clk) begin
    cycles++;
    case (stage)
      POWER_DOWN:
        if (pwr_on === 1'b1) begin
          stage = SYNCHRONISE;
          count = 1;
        end
      SYNCHRONISE:
        if (count == 2) enter_preamble(0);
        else count++;
      PREAMBLE:
        if (count == 9) enter_conversion();
        else begin
          count++;
          if (count < 8) expected_testsel = test;
        end
      CONVERSION:
        if (count == 9) finish_conversion();
        else count++;
      CAPTURE: begin
        count++;
        if (!test) enter_preamble(8);
      end
    endcase
  end

  // --------------------------------------------------------------------------
  // Pixel and tester
  // --------------------------------------------------------------------------
  // A hit lands when the preamble releases PIXRST and when HOLD opens, and
  // PIXRST lifts the column back to the reset level. The tester steps VSTEP
  // between AZ and HOLD of a conversion that reads it.

  real column_inputs [$];
  int  planned   = 0;
  real test_step = 0.0;

  task automatic plan(input real value);
    column_inputs.push_back(value);
    planned++;
  endtask

  function automatic real next_input();
    if (column_inputs.size() == 0) return FILLER;
    return column_inputs.pop_front();
  endfunction

  always @(posedge channel.pixrst) col = RESET;

  task automatic drive_inputs(input int half);
    if (stage == PREAMBLE && count == 3 && half == 0) col = RESET - next_input() * 1e-3;
    if (stage == CONVERSION && count == 4 && half == 1) col = RESET - next_input() * 1e-3;
    if (stage == CONVERSION && expected_testsel && count == 2 && half == 0) vstep = test_step;
    if (stage == CONVERSION && expected_testsel && count == 6 && half == 0) vstep = 0.0;
  endtask

  // --------------------------------------------------------------------------
  // Output checks
  // --------------------------------------------------------------------------

  logic last_pulse_known = 1'b0;
  logic last_pulse_ph1;

  function automatic string place(input int half);
    string side;
    side = half == 0 ? "first half" : "second half";
    case (stage)
      POWER_DOWN:  return "power-down";
      SYNCHRONISE: return $sformatf("synchroniser cycle %0d %s", count, side);
      PREAMBLE:    return $sformatf("preamble cycle %0d %s", count, side);
      CONVERSION:  return $sformatf("conversion %0d count %0d %s", conversions, count, side);
      CAPTURE:     return $sformatf("capture cycle %0d %s", count, side);
    endcase
  endfunction

  task automatic check_reset_state(input string where);
    check(where, "AZ",      channel.az,                 1'b1);
    check(where, "CLAMP",   channel.clamp,              1'b1);
    check(where, "HOLD",    channel.hold,               1'b1);
    check(where, "PH1",     channel.ph1,                1'b1);
    check(where, "PH2",     channel.ph2,                1'b1);
    check(where, "PIXRST",  pixrst,                     1'b1);
    check(where, "LATCH",   channel.latch,              1'b0);
    check(where, "VALID",   valid,                      1'b0);
    check(where, "TESTSEL", channel.sequencer.testsel,  1'b0);
  endtask

  // Outside a conversion the CMFB phases alternate one pulse a cycle in the
  // first half. The first pulse after the settling cycles may be either.
  task automatic check_alternation(input string where, input int half);
    logic ph1, ph2;
    ph1 = channel.ph1;
    ph2 = channel.ph2;
    if (half == 1) begin
      check(where, "PH1", ph1, 1'b0);
      check(where, "PH2", ph2, 1'b0);
    end else if (last_pulse_known) begin
      check(where, "PH1", ph1, !last_pulse_ph1);
      check(where, "PH2", ph2, last_pulse_ph1);
      last_pulse_ph1 = !last_pulse_ph1;
    end else if (ph1 === 1'b1 && ph2 === 1'b0 || ph1 === 1'b0 && ph2 === 1'b1) begin
      last_pulse_ph1   = ph1;
      last_pulse_known = 1'b1;
    end else
      failure(where, $sformatf("PH1 %b and PH2 %b, expected one pulse", ph1, ph2));
  endtask

  task automatic check_conversion(input string where, input int half);
    int         index;
    logic [4:0] expected_bits;
    index = 2 * count + half;
    check(where, "AZ",     channel.az,    level(az_table,     index));
    check(where, "CLAMP",  channel.clamp, level(clamp_table,  index));
    check(where, "HOLD",   channel.hold,  level(hold_table,   index));
    check(where, "PIXRST", pixrst,        level(pixrst_table, index));
    check(where, "PH1",    channel.ph1,   level(ph1_table,    index));
    check(where, "PH2",    channel.ph2,   level(ph2_table,    index));
    check(where, "LATCH",  channel.latch, level(latch_table,  index));
    if (level(ph1_table, index) || level(ph2_table, index)) begin
      last_pulse_ph1   = level(ph1_table, index);
      last_pulse_known = 1'b1;
    end

    // Inputs at AZ and HOLD
    if (index == 1) input_sampled = expected_testsel ? TEST_RATIO * vstep : col;
    if (index == 8) input_held    = expected_testsel ? TEST_RATIO * vstep : col;

    // SAR register
    if (count >= 5) begin
      expected_bits = 5'd0;
      for (int bit_index = 4; bit_index > 9 - count; bit_index--)
        expected_bits[bit_index] = decisions[bit_index];
      expected_bits[9 - count] = 1'b1;
      for (int bit_index = 4; bit_index >= 0; bit_index--)
        check(where, $sformatf("BITS[%0d]", bit_index), channel.bits[bit_index],
              expected_bits[bit_index]);
      if (half == 1) begin
        decisions[9 - count] = channel.comp;
        if ($isunknown(channel.comp)) failure(where, "comparator decision unknown");
      end
    end
  endtask

  task automatic check_half(input int half);
    string where;
    where = place(half);
    case (stage)
      POWER_DOWN, SYNCHRONISE: begin
        check_reset_state(where);
        last_pulse_known = 1'b0;
      end
      PREAMBLE: begin
        check(where, "AZ",     channel.az,    1'b1);
        check(where, "CLAMP",  channel.clamp, 1'b1);
        check(where, "HOLD",   channel.hold,  1'b1);
        check(where, "PIXRST", pixrst,        count <= 2);
        check(where, "LATCH",  channel.latch, 1'b0);
        if (count <= 2) begin
          check(where, "PH1", channel.ph1, 1'b1);
          check(where, "PH2", channel.ph2, 1'b1);
          last_pulse_known = 1'b0;
        end else
          check_alternation(where, half);
      end
      CONVERSION:
        check_conversion(where, half);
      CAPTURE: begin
        check(where, "AZ",     channel.az,    1'b1);
        check(where, "CLAMP",  channel.clamp, 1'b1);
        check(where, "HOLD",   channel.hold,  1'b1);
        check(where, "PIXRST", pixrst,        1'b0);
        check(where, "LATCH",  channel.latch, 1'b0);
        check_alternation(where, half);
      end
    endcase
    if (stage == POWER_DOWN || stage == SYNCHRONISE) return;

    // Result and test selection
    check(where, "VALID",   valid,                     expected_valid);
    check(where, "TESTSEL", channel.sequencer.testsel, expected_testsel);
    if (expected_valid)
      for (int bit_index = 4; bit_index >= 0; bit_index--)
        check(where, $sformatf("CODE[%0d]", bit_index), code[bit_index],
              expected_code[bit_index]);
    if (ideal_due && half == 0) begin
      ideal_due = 1'b0;
      ideal_checks++;
      if (code !== ideal_code[4:0])
        failure(where, $sformatf("code %0d for %0.3f mV, ideal %0d", code,
                                 (input_held - input_sampled) * 1e3, ideal_code));
      else
        code_seen[ideal_code] = 1'b1;
    end

    drive_inputs(half);
  endtask

  always @(posedge clk) #5 check_half(0);
  always @(negedge clk) #5 check_half(1);

  // PWR_ON low resets the sequencer without the clock.
  always @(negedge pwr_on) begin
    stage            = POWER_DOWN;
    count            = 0;
    expected_testsel = 1'b0;
    expected_valid   = 1'b0;
    ideal_due        = 1'b0;
    last_pulse_known = 1'b0;
    #0.01 check_reset_state("power-down at once");
  end

  always @(posedge clk)
    if (cycles > CYCLES) begin
      failure("bench", $sformatf("sequence not finished in %0d cycles", CYCLES));
      $display("failures = %0d", failures);
      $finish(0);
    end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic convert_all;
    while (column_inputs.size() > 0) @(conversion_end);
    @(conversion_end);
  endtask

  // Move to a point in a coming conversion, in ns from its start.
  task automatic wait_into_conversion(input real offset);
    @(conversion_start);
    #(offset);
  endtask

  task automatic wait_capture(input int length);
    while (stage != CAPTURE) @(posedge clk);
    repeat (length) @(posedge clk);
  endtask

  integer seed = 1;
  int     order [32];
  int     other, swap_with;

  initial begin
    check_table("AZ",     az_table);
    check_table("CLAMP",  clamp_table);
    check_table("HOLD",   hold_table);
    check_table("PIXRST", pixrst_table);
    check_table("PH1",    ph1_table);
    check_table("PH2",    ph2_table);
    check_table("LATCH",  latch_table);
    foreach (code_seen[code_index]) code_seen[code_index] = 1'b0;

    // Mid-code inputs rising, falling and shuffled, and both ends over range
    plan(-3.0);
    plan(75.0);
    for (int step = 0; step < 32; step++) plan((step + 0.5) * 2.0);
    for (int step = 31; step >= 0; step--) plan((step + 0.5) * 2.0);
    foreach (order[step]) order[step] = step;
    for (int step = 31; step > 0; step--) begin
      swap_with        = $unsigned($random(seed)) % (step + 1);
      other            = order[step];
      order[step]      = order[swap_with];
      order[swap_with] = other;
    end
    foreach (order[step]) plan((order[step] + 0.5) * 2.0);

    // Wake, PWR_ON rising 1 ns after a falling clock edge
    pwr_on = 1'bx;
    #1  pwr_on = 1'b0;
    #20 pwr_on = 1'b1;
    convert_all();

    // TEST pulse inside a conversion, not seen
    wait_into_conversion(43.0);
    test = 1'b1;
    #80 test = 1'b0;
    repeat (2) @(conversion_end);

    // TEST into capture and out through the short preamble
    test_step = 100.0e-3;
    wait_into_conversion(63.0);
    test = 1'b1;
    wait_capture(8);
    #7 test = 1'b0;
    for (int step = 0; step < 32; step += 5) plan((step + 0.5) * 2.0);
    convert_all();

    // PWR_ON falling while LATCH is high
    wait_into_conversion(133.0);
    pwr_on = 1'b0;
    repeat (5) @(posedge clk);
    #4 pwr_on = 1'b1;
    for (int step = 31; step >= 0; step -= 3) plan((step + 0.5) * 2.0);
    convert_all();

    // PWR_ON falling in the sampling phase, then a wake with TEST high
    wait_into_conversion(27.0);
    pwr_on = 1'b0;
    #30 test = 1'b1;
    test_step = 164.0e-3;
    #42 pwr_on = 1'b1;
    wait_capture(5);
    #13 test = 1'b0;
    for (int step = 2; step < 32; step += 7) plan((step + 0.5) * 2.0);
    convert_all();

    // Coverage of the whole code range
    foreach (code_seen[code_index])
      if (!code_seen[code_index])
        failure("bench", $sformatf("code %0d never converted", code_index));
    if (ideal_checks < planned)
      failure("bench", $sformatf("%0d conversions checked for %0d inputs", ideal_checks,
                                 planned));

    $display("conversions checked %0d", ideal_checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
