// RHOTA trim logic testbench

`timescale 1ns / 1ps

module rhota_trim_tb;

  localparam int HALF_PERIOD_NS = 5000;
  localparam int STROBE_NS = 2500;
  localparam int CODES = 32;
  localparam int MIDDLE = 16;
  localparam int HALF_STEP_UV = 2000;
  localparam longint WATCHDOG_NS = 64'd2_000_000_000;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic [4:0] trim;
  logic       done;

  rhota_trim dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .test    (test),
    .cmp     (cmp),
    .trim_in (trim_in),
    .trim    (trim),
    .done    (done)
  );

  // Run the tester clock at 100 kHz
  // A stopped clock holds its level and restarts on the same grid.
  always #(HALF_PERIOD_NS) clk = clock_on ? ~clk : clk;

  // Model the divider
  // Outputs are in microvolts, one for each tap index, and the half-step segment lowers every
  // tap while TEST is high.
  int vout_uv [CODES];
  int target_uv = 1_200_000;
  int offset_uv = 0;
  bit decide_high_on_tie = 1'b0;

  function automatic int model_output_uv();
    int index;
    index = int'(trim ^ 5'(MIDDLE));
    return vout_uv[index] - (test ? HALF_STEP_UV : 0);
  endfunction

  // Model the comparator
  // Its clock is CLK gated by TEST, and its latch clears and rests low while TEST is low.
  wire comparator_clock = clk & test;

  always @(posedge comparator_clock or negedge test) begin
    if (!test)
      cmp <= 1'b0;
    else begin
      int difference;
      difference = model_output_uv() - (target_uv + offset_uv);
      cmp <= (difference > 0) || (difference == 0 && decide_high_on_tie);
    end
  end

  // Count the decisions
  // A decision is a falling edge with both RST_N and TEST high. DONE must be low before the
  // fifth and high from it on, and never high outside test mode.
  int decisions = 0;
  int monitor_errors = 0;
  string monitor_note = "";

  always @(negedge rst_n or negedge test) decisions = 0;

  always @(negedge clk) begin
    if (rst_n && test)
      decisions = decisions + 1;
    else
      decisions = 0;
    #0.1;
    if (done !== (decisions >= 5)) begin
      monitor_errors++;
      if (monitor_note == "")
        $sformat(monitor_note, "DONE is %b after %0d decisions", done, decisions);
    end
  end

  always @(posedge done) begin
    if (decisions != 5) begin
      monitor_errors++;
      if (monitor_note == "")
        $sformat(monitor_note, "DONE rose after %0d decisions", decisions);
    end
  end

  // Check the pass-through in normal mode
  always @(trim or trim_in or test) begin
    #0.1;
    if (!test && trim !== trim_in) begin
      monitor_errors++;
      if (monitor_note == "")
        $sformat(monitor_note, "TRIM is %b with TRIM_IN at %b in normal mode", trim, trim_in);
    end
  end

  // Tally the cases
  int cases = 0;
  int failed = 0;
  string case_name;
  string case_note;
  int case_start_errors;

  task automatic begin_case(input string name);
    case_name = name;
    case_note = "";
    monitor_note = "";
    case_start_errors = monitor_errors;
  endtask

  task automatic fail(input string note);
    if (case_note == "")
      case_note = note;
  endtask

  task automatic end_case();
    cases++;
    if (case_note == "" && monitor_errors != case_start_errors)
      case_note = monitor_note;
    if (case_note != "") begin
      failed++;
      $display("FAIL %s: %s", case_name, case_note);
    end
  endtask

  // Move the tester inputs in the low phase of CLK
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #(STROBE_NS);
  endtask

  // Fill the divider tables
  task automatic equal_steps();
    for (int i = 0; i < CODES; i++)
      vout_uv[i] = 1_136_000 + 4000 * i;
  endtask

  // Steps rise from 3.5 to 4.5 mV along the ladder.
  task automatic graded_steps();
    vout_uv[MIDDLE] = 1_200_000;
    for (int i = MIDDLE + 1; i < CODES; i++)
      vout_uv[i] = vout_uv[i - 1] + 3500 + (1000 * (i - 1)) / (CODES - 2);
    for (int i = MIDDLE - 1; i >= 0; i--)
      vout_uv[i] = vout_uv[i + 1] - (3500 + (1000 * i) / (CODES - 2));
  endtask

  // Steps of 3.5 to 4.5 mV in a fixed scattered order, with the largest at the middle tap.
  task automatic scattered_steps();
    int step_uv;
    int state;
    state = 12345;
    vout_uv[0] = 1_137_000;
    for (int i = 1; i < CODES; i++) begin
      state = (state * 1103515245 + 12345) & 32'h7fffffff;
      step_uv = (i == MIDDLE) ? 4500 : 3500 + 100 * ((state >> 16) % 11);
      vout_uv[i] = vout_uv[i - 1] + step_uv;
    end
  endtask

  // Decide which codes are right
  // A code is right when no other tap lies nearer to the target plus offset, so at a tie both
  // codes are right. The half step is fixed, so with unequal steps the decision point sits off
  // the midpoint by half the step's difference from 4 mV, and inside that band the neighbour of
  // the nearest code is right as well.
  function automatic bit right_index(input int index, input int threshold_uv);
    int distance [CODES];
    int nearest;
    int band;
    int step_uv;
    nearest = 0;
    for (int i = 0; i < CODES; i++) begin
      distance[i] = vout_uv[i] > threshold_uv ? vout_uv[i] - threshold_uv : threshold_uv - vout_uv[i];
      if (distance[i] < distance[nearest])
        nearest = i;
    end
    if (distance[index] == distance[nearest])
      return 1'b1;
    if (index != nearest + 1 && index != nearest - 1)
      return 1'b0;
    step_uv = index > nearest ? vout_uv[index] - vout_uv[nearest] : vout_uv[nearest] - vout_uv[index];
    band = step_uv > 2 * HALF_STEP_UV ? step_uv - 2 * HALF_STEP_UV : 2 * HALF_STEP_UV - step_uv;
    return distance[index] - distance[nearest] <= band;
  endfunction

  // Read TRIM, store it through TRIM_IN and drop TEST
  task automatic store(output logic [4:0] kept);
    kept = trim;
    test = 1'b0;
    trim_in = kept;
    cycles(1);
  endtask

  // Run the tester procedure
  // TEST rises with RST_N low for two cycles, the search gets six cycles, and the code read
  // is stored back through TRIM_IN once TEST falls.
  task automatic trim_part(output logic [4:0] kept);
    test = 1'b1;
    rst_n = 1'b0;
    cycles(2);
    if (trim !== 5'd0)
      fail($sformatf("TRIM is %b in reset, not the middle tap", trim));
    rst_n = 1'b1;
    cycles(6);
    if (done !== 1'b1)
      fail("DONE is low after six cycles");
    store(kept);
    if (done !== 1'b0)
      fail("DONE stays high in normal mode");
  endtask

  task automatic check_kept(input logic [4:0] kept);
    int index;
    index = int'(kept ^ 5'(MIDDLE));
    if ($isunknown(kept))
      fail($sformatf("kept code %b is unknown", kept));
    else if (!right_index(index, target_uv + offset_uv))
      fail($sformatf("kept index %0d (%0d uV) for a threshold of %0d uV", index, vout_uv[index],
                     target_uv + offset_uv));
  endtask

  task automatic search_case(input string name);
    logic [4:0] kept;
    begin_case(name);
    trim_part(kept);
    check_kept(kept);
    end_case();
  endtask

  // Sweep the target across the range and beyond
  task automatic sweep(input string ladder, input int offset, input int step_uv);
    offset_uv = offset;
    for (int target = 1_100_000; target <= 1_300_000; target += step_uv) begin
      target_uv = target;
      search_case($sformatf("sweep %s steps, offset %0d uV, target %0d uV", ladder, offset, target));
    end
    offset_uv = 0;
  endtask

  // Run the test-mode sequences
  task automatic release_with_test_low();
    logic [4:0] kept;
    begin_case("RST_N released with TEST low, then TEST raised");
    target_uv = 1_240_000;
    test = 1'b0;
    trim_in = 5'b10101;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    for (int i = 0; i < 8; i++) begin
      trim_in = 5'(i * 7 + 3);
      cycles(1);
      if (done !== 1'b0)
        fail($sformatf("DONE is high %0d cycles after release in normal mode", i + 1));
    end
    test = 1'b1;
    #1;
    if (trim !== 5'd0)
      fail($sformatf("TRIM is %b when TEST rises, not the middle tap", trim));
    cycles(6);
    if (done !== 1'b1)
      fail("DONE is low six cycles after TEST rose");
    store(kept);
    check_kept(kept);
    end_case();
  endtask

  task automatic test_dropped_mid_search(input bit stop_clock);
    logic [4:0] kept;
    begin_case(stop_clock ? "TEST dropped after two decisions, CLK stopped, TEST raised"
                          : "TEST dropped after two decisions and raised again");
    target_uv = 1_163_000;
    test = 1'b1;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    test = 1'b0;
    trim_in = 5'b01010;
    if (stop_clock)
      clock_on = 1'b0;
    #(4 * HALF_PERIOD_NS);
    test = 1'b1;
    #1;
    if (trim !== 5'd0)
      fail($sformatf("TRIM is %b when TEST rises again, not the middle tap", trim));
    if (done !== 1'b0)
      fail("DONE is high when TEST rises again");
    if (stop_clock) begin
      #(4 * HALF_PERIOD_NS);
      if (trim !== 5'd0)
        fail($sformatf("TRIM moved to %b with CLK stopped", trim));
      clock_on = 1'b1;
    end
    cycles(4);
    if (done !== 1'b0)
      fail("DONE rose within four decisions of the new search");
    cycles(2);
    if (done !== 1'b1)
      fail("DONE is low after six cycles of the new search");
    store(kept);
    check_kept(kept);
    end_case();
  endtask

  task automatic reset_mid_search();
    logic [4:0] kept;
    begin_case("RST_N asserted after three decisions");
    target_uv = 1_221_000;
    test = 1'b1;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(3);
    rst_n = 1'b0;
    #1;
    if (trim !== 5'd0)
      fail($sformatf("TRIM is %b in reset, not the middle tap", trim));
    cycles(2);
    rst_n = 1'b1;
    cycles(6);
    if (done !== 1'b1)
      fail("DONE is low after six cycles");
    store(kept);
    check_kept(kept);
    end_case();
  endtask

  // Release RST_N 1 ns before or after a falling edge
  task automatic release_near_edge(input bit early, input int target);
    logic [4:0] kept;
    begin_case($sformatf("RST_N released 1 ns %s a falling edge, target %0d uV",
                         early ? "before" : "after", target));
    target_uv = target;
    test = 1'b1;
    rst_n = 1'b0;
    cycles(2);
    @(posedge clk);
    if (early) begin
      #(HALF_PERIOD_NS - 1);
      rst_n = 1'b1;
    end else begin
      @(negedge clk);
      #1;
      rst_n = 1'b1;
    end
    cycles(6);
    if (done !== 1'b1)
      fail("DONE is low after six cycles");
    store(kept);
    check_kept(kept);
    end_case();
  endtask

  // Pass TRIM_IN through in normal mode
  task automatic pass_through(input bit reset_level);
    begin_case($sformatf("TRIM_IN passed through with TEST low and RST_N %b", reset_level));
    test = 1'b0;
    rst_n = reset_level;
    for (int code = 0; code < CODES; code++) begin
      trim_in = 5'(code);
      #(HALF_PERIOD_NS / 3);
      if (trim !== trim_in)
        fail($sformatf("TRIM is %b for TRIM_IN %b", trim, trim_in));
      if (done !== 1'b0)
        fail("DONE is high in normal mode");
    end
    end_case();
  endtask

  initial begin
    #(WATCHDOG_NS);
    $fatal(1, "watchdog: the bench did not finish in %0d ns of simulated time", WATCHDOG_NS);
  end

  initial begin
    string tie_level;

    cycles(1);

    // Sweep every target with equal steps
    $display("progress: target sweep, equal steps");
    equal_steps();
    sweep("equal", 0, 250);

    // Split ties either way
    // The comparator decides both ways at a tie, and both neighbours are accepted.
    $display("progress: ties");
    for (int i = 0; i < CODES - 1; i++) begin
      for (int high = 0; high < 2; high++) begin
        decide_high_on_tie = high[0];
        target_uv = vout_uv[i] + HALF_STEP_UV;
        tie_level = high ? "high" : "low";
        search_case($sformatf("tie between indices %0d and %0d, comparator %s at the tie", i, i + 1,
                              tie_level));
      end
    end
    decide_high_on_tie = 1'b0;

    // Reach both extremes
    $display("progress: extremes");
    begin
      int extremes [6];
      extremes = '{vout_uv[0], vout_uv[0] - 1000, 1_000_000, vout_uv[CODES - 1],
                   vout_uv[CODES - 1] + 1000, 1_400_000};
      foreach (extremes[i]) begin
        target_uv = extremes[i];
        search_case($sformatf("extreme, target %0d uV", extremes[i]));
      end
    end

    // Sweep with offsets and unequal steps
    $display("progress: comparator offsets and unequal steps");
    sweep("equal", -3000, 500);
    sweep("equal", 3000, 500);
    graded_steps();
    for (int offset = -9000; offset <= 9000; offset += 6000)
      sweep("graded", offset, 500);
    scattered_steps();
    for (int offset = -9000; offset <= 9000; offset += 6000)
      sweep("scattered", offset, 500);

    // Hold the search outside test mode
    $display("progress: test-mode sequences");
    equal_steps();
    release_with_test_low();
    test_dropped_mid_search(1'b0);
    test_dropped_mid_search(1'b1);
    reset_mid_search();
    release_near_edge(1'b1, 1_163_000);
    release_near_edge(1'b0, 1_163_000);
    release_near_edge(1'b1, 1_238_500);
    release_near_edge(1'b0, 1_238_500);

    // Pass the stored code through
    $display("progress: normal mode");
    pass_through(1'b1);
    pass_through(1'b0);

    $display("summary: %0d cases, %0d failed", cases, failed);
    $finish;
  end

endmodule
