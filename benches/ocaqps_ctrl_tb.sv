// Self-checking testbench of the ocaqps_ctrl calibration around a behavioural chain.
`timescale 1ns / 1ps

module ocaqps_ctrl_harness #(
    parameter string NAME           = "ctrl",
    parameter int    FRAME_PERIODS  = 2,
    parameter int    SETTLE_PERIODS = 6,
    parameter real   PERIOD_NS      = 1.0e9 / 159.0e3
) (
    input logic       clk,
    input logic       rst_n,
    input logic       cal_en,
    input logic [4:0] code_in
);

  localparam int  SEQUENCE_PERIODS = SETTLE_PERIODS + 8 * FRAME_PERIODS;
  localparam int  FAULT_PERIODS    = SETTLE_PERIODS + 2 * FRAME_PERIODS;
  localparam real EDGE_TOLERANCE   = 0.001;  // degrees
  localparam real TIME_TOLERANCE   = 0.01;   // ns

  logic [4:0] code;
  logic [4:0] code_out;
  logic       trk;
  logic       stb;
  logic       cal_done;
  logic       cal_err;
  logic       decision;
  logic       half;
  logic       servo_fast;
  logic       dec;

  ocaqps_ctrl #(
      .FRAME_PERIODS (FRAME_PERIODS),
      .SETTLE_PERIODS(SETTLE_PERIODS)
  ) dut (
      .clk, .rst_n, .cal_en, .code_in, .dec, .code, .trk, .stb, .code_out, .cal_done, .cal_err,
      .decision, .half, .servo_fast
  );

  ocaqps_chain_model #(.PERIOD_NS(PERIOD_NS)) chain (.code, .half, .trk, .stb, .dec);

  int failures = 0;
  int checks   = 0;
  bit calibrated[32];  // final codes reached by a correct calibration

  task automatic verify(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.3f us: %s", NAME, $realtime / 1000.0, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real angle_error(input real target_deg);
    real cycles;
    real error;
    cycles = $realtime / PERIOD_NS;
    error  = 360.0 * (cycles - $floor(cycles)) - target_deg;
    return magnitude(error - 360.0 * $floor(error / 360.0 + 0.5));
  endfunction

  // MONITORS
  // With reset released in the window, the bank moves only on 0 degree edges, the hold falls at
  // 90 degrees and the strobe rises at 270 degrees. An asynchronous reset is exempt.
  bit  aligned = 1'b0;
  int  misplaced = 0;
  int  done_rises = 0;
  int  fault_rises = 0;
  real done_time = 0.0;
  real fault_time = 0.0;
  real word_times[$];
  int  words[$];  // {code, half} at each strobe
  int  fast_falls = 0;
  real fast_fall_time = 0.0;
  real last_track_time = 0.0;

  always @(code, half)
    if (aligned && rst_n === 1'b1 && angle_error(0.0) > EDGE_TOLERANCE) misplaced++;

  always @(negedge trk)
    if (aligned && rst_n === 1'b1 && angle_error(90.0) > EDGE_TOLERANCE) misplaced++;

  always @(posedge trk)
    if (trk === 1'b1) last_track_time = $realtime;

  always @(negedge servo_fast)
    if (servo_fast === 1'b0) begin
      fast_falls++;
      fast_fall_time = $realtime;
    end

  always @(posedge stb)
    if (stb === 1'b1) begin
      if (aligned && rst_n === 1'b1 && angle_error(270.0) > EDGE_TOLERANCE) misplaced++;
      word_times.push_back($realtime);
      words.push_back({code, half});
    end

  always @(posedge cal_done)
    if (cal_done === 1'b1) begin
      done_rises++;
      done_time = $realtime;
    end

  always @(posedge cal_err)
    if (cal_err === 1'b1) begin
      fault_rises++;
      fault_time = $realtime;
    end

  task automatic start_run(input real crossing, input bit stuck_high, input bit stuck_low,
                           input bit in_window);
    chain.crossing   = crossing;
    chain.stuck_high = stuck_high;
    chain.stuck_low  = stuck_low;
    aligned          = in_window;
    clear_monitors();
  endtask

  task automatic clear_monitors();
    misplaced   = 0;
    done_rises  = 0;
    fault_rises = 0;
    done_time   = 0.0;
    fault_time  = 0.0;
    word_times.delete();
    words.delete();
    fast_falls      = 0;
    fast_fall_time  = 0.0;
    last_track_time = 0.0;
  endtask

  // REFERENCE
  function automatic int nearest_code();
    int best;
    best = 0;
    for (int candidate = 1; candidate < 32; candidate++)
      if (magnitude(chain.lag_deg(2 * candidate) - 90.0)
          < magnitude(chain.lag_deg(2 * best) - 90.0))
        best = candidate;
    return best;
  endfunction

  // Words the bank must hold in each period from the first frame edge on
  int expected[$];

  task automatic reference_words(input bit fault);
    int kept;
    int trial;
    expected.delete();
    repeat (SETTLE_PERIODS) expected.push_back(32);
    repeat (FRAME_PERIODS) expected.push_back(0);
    repeat (FRAME_PERIODS) expected.push_back(62);
    if (fault) begin
      expected.push_back(32);
    end else begin
      kept = 0;
      for (int bit_index = 5; bit_index >= 0; bit_index--) begin
        trial = kept | (1 << bit_index);
        repeat (FRAME_PERIODS) expected.push_back(trial);
        if (chain.lag_deg(trial) < 90.0) kept = trial;
      end
    end
  endtask

  task automatic check_words(input real first_edge, input bit fault, input string label);
    int first;
    int mismatches;
    reference_words(fault);
    first = 0;
    while (first < word_times.size() && word_times[first] < first_edge) first++;
    mismatches = 0;
    for (int index = 0; index < expected.size(); index++)
      if (first + index >= words.size() || words[first + index] != expected[index]) mismatches++;
    verify(mismatches == 0, $sformatf("%s: %0d of %0d periods hold another bank word", label,
                                      mismatches, expected.size()));
  endtask

  // CHECKS
  task automatic check_calibration(input real first_edge, input string label);
    int  target;
    real periods;
    target  = nearest_code();
    periods = (done_time - first_edge) / PERIOD_NS;
    verify(cal_done === 1'b1 && cal_err === 1'b0,
           $sformatf("%s: cal_done %b, cal_err %b", label, cal_done, cal_err));
    verify(code === 5'(target) && half === 1'b0,
           $sformatf("%s: code %0d half %b, nearest code %0d", label, code, half, target));
    verify(code_out === code, $sformatf("%s: code_out %0d, code %0d", label, code_out, code));
    verify(done_rises == 1 && fault_rises == 0,
           $sformatf("%s: cal_done rose %0d times, cal_err %0d times", label, done_rises,
                     fault_rises));
    verify(done_rises > 0 && magnitude(periods - SEQUENCE_PERIODS) < TIME_TOLERANCE / PERIOD_NS,
           done_rises > 0 ? $sformatf("%s: done %0.4f periods after the first frame edge, not %0d",
                                      label, periods, SEQUENCE_PERIODS)
                          : $sformatf("%s: no cal_done to time", label));
    if (aligned) begin
      verify(misplaced == 0, $sformatf("%s: %0d edges off their quadrant", label, misplaced));
      check_words(first_edge, 1'b0, label);
    end
    verify(trk === 1'b0 && stb === 1'b0 && done_rises > 0 && last_track_time < done_time
               && word_times.size() > 0 && word_times[word_times.size() - 1] < done_time,
           $sformatf("%s: the detector still tracks or strobes after cal_done", label));
    if (cal_done === 1'b1 && code === 5'(target) && done_rises == 1) calibrated[target] = 1'b1;
  endtask

  // From a reset, the servo leaves its fast speed exactly a period before the settle wait ends
  task automatic check_servo_speed(input real first_edge, input string label);
    real expected_fall;
    expected_fall = first_edge + (SETTLE_PERIODS - 1) * PERIOD_NS;
    verify(servo_fast === 1'b0 && fast_falls == 1
               && magnitude(fast_fall_time - expected_fall) < TIME_TOLERANCE,
           $sformatf("%s: servo_fast %b fell %0d times, last at %0.3f us, not once at %0.3f us",
                     label, servo_fast, fast_falls, fast_fall_time / 1000.0,
                     expected_fall / 1000.0));
  endtask

  task automatic check_fault(input real first_edge, input string label);
    real periods;
    periods = (fault_time - first_edge) / PERIOD_NS;
    verify(cal_err === 1'b1 && cal_done === 1'b0,
           $sformatf("%s: cal_err %b, cal_done %b", label, cal_err, cal_done));
    verify(done_rises == 0, $sformatf("%s: cal_done rose %0d times", label, done_rises));
    verify(code === 5'd16 && half === 1'b0 && code_out === 5'd16,
           $sformatf("%s: code %0d half %b code_out %0d after cal_err", label, code, half,
                     code_out));
    if (aligned) begin
      verify(fault_rises > 0 && magnitude(periods - FAULT_PERIODS) < TIME_TOLERANCE / PERIOD_NS,
             fault_rises > 0
                 ? $sformatf("%s: cal_err %0.4f periods after the first frame edge, not %0d", label,
                             periods, FAULT_PERIODS)
                 : $sformatf("%s: no cal_err to time", label));
      verify(misplaced == 0, $sformatf("%s: %0d edges off their quadrant", label, misplaced));
      check_words(first_edge, 1'b1, label);
    end
  endtask

  task automatic check_manual(input logic [4:0] expected_code, input string label);
    verify(code === expected_code && code_out === expected_code && half === 1'b0,
           $sformatf("%s: code %0d code_out %0d half %b, code_in %0d", label, code, code_out, half,
                     expected_code));
    verify(cal_done === 1'b0 && cal_err === 1'b0,
           $sformatf("%s: cal_done %b, cal_err %b in manual", label, cal_done, cal_err));
  endtask

  task automatic check_coverage();
    for (int target = 0; target < 32; target++)
      verify(calibrated[target], $sformatf("no correct calibration ended at code %0d", target));
  endtask

endmodule

module ocaqps_ctrl_tb;

  localparam real PERIOD_NS  = 1.0e9 / 159.0e3;
  localparam real QUARTER_NS = PERIOD_NS / 4.0;
  localparam int  EDGE_LIMIT = 400000;  // clock edges before the run is called hung

  // The nominal sequence and one with other frame and settle lengths
  localparam int  LONGEST_PERIODS   = 4 + 8 * 3;
  localparam int  CHECK_END_PERIODS = 10;  // settle wait and check frames of both

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic [4:0] code_in = 5'd0;

  ocaqps_ctrl_harness #(.NAME("nominal")) nominal (.clk, .rst_n, .cal_en, .code_in);
  ocaqps_ctrl_harness #(
      .NAME          ("frame3_settle4"),
      .FRAME_PERIODS (3),
      .SETTLE_PERIODS(4)
  ) stretched (
      .clk, .rst_n, .cal_en, .code_in
  );

  // CLOCK
  // Edges are placed on an absolute grid so that the phase does not drift with rounding.
  longint edges = 0;

  always begin
    #(edges * QUARTER_NS - $realtime) clk = 1'b1;
    #(QUARTER_NS / 2.0) clk = 1'b0;
    edges++;
    if (edges > EDGE_LIMIT) $fatal(1, "clock edge limit reached, testbench hung");
  end

  // TIMING HELPERS
  function automatic real next_zero_edge(input real after);
    return PERIOD_NS * ($floor(after / PERIOD_NS) + 1.0);
  endfunction

  task automatic wait_phase(input real phase_deg);
    real target;
    target = PERIOD_NS * $floor($realtime / PERIOD_NS) + phase_deg / 360.0 * PERIOD_NS;
    if (target <= $realtime + 1.0) target = target + PERIOD_NS;
    #(target - $realtime);
  endtask

  task automatic wait_periods(input int periods);
    #(periods * PERIOD_NS);
  endtask

  real release_time;

  // Reset is asserted at 45 degrees and released at release_deg two periods later. Returns the
  // first frame edge if the release lies in the window.
  task automatic reset_release(input real release_deg, output real first_edge);
    wait_phase(45.0);
    rst_n = 1'b0;
    wait_periods(2);
    wait_phase(release_deg);
    rst_n        = 1'b1;
    release_time = $realtime;
    first_edge   = next_zero_edge($realtime) + PERIOD_NS;
  endtask

  task automatic start_both(input real crossing, input bit stuck_high, input bit stuck_low,
                            input bit in_window);
    nominal.start_run(crossing, stuck_high, stuck_low, in_window);
    stretched.start_run(crossing, stuck_high, stuck_low, in_window);
  endtask

  function automatic bit in_window(input real release_deg);
    return release_deg > 270.0 && release_deg < 360.0;
  endfunction

  `include "release_phases.svh"

  function automatic real release_crossing(input int choice);
    case (choice)
      0:       return 0.5;
      1:       return 20.5;
      2:       return 41.5;
      default: return 61.5;
    endcase
  endfunction

  // SCENARIOS
  task automatic calibrate_from_reset(input real crossing, input real release_deg,
                                      input string label);
    real first_edge;
    cal_en = 1'b1;
    start_both(crossing, 1'b0, 1'b0, in_window(release_deg));
    reset_release(release_deg, first_edge);
    #(first_edge + LONGEST_PERIODS * PERIOD_NS - $realtime);
    wait_periods(3);
    if (in_window(release_deg)) begin
      nominal.check_calibration(first_edge, label);
      stretched.check_calibration(first_edge, label);
      nominal.check_servo_speed(first_edge, label);
      stretched.check_servo_speed(first_edge, label);
    end else begin
      // a slipped quadrant must end in cal_err
      nominal.check_fault(first_edge, label);
      stretched.check_fault(first_edge, label);
    end
  endtask

  task automatic fault_from_reset(input real crossing, input bit stuck_high, input bit stuck_low,
                                  input string label);
    real first_edge;
    cal_en = 1'b1;
    start_both(crossing, stuck_high, stuck_low, 1'b1);
    reset_release(315.0, first_edge);
    #(first_edge + LONGEST_PERIODS * PERIOD_NS - $realtime);
    wait_periods(3);
    nominal.check_fault(first_edge, label);
    stretched.check_fault(first_edge, label);
    nominal.check_servo_speed(first_edge, label);
    stretched.check_servo_speed(first_edge, label);
    wait_periods(10);
    nominal.check_fault(first_edge, {label, ", ten periods later"});
    stretched.check_fault(first_edge, {label, ", ten periods later"});
  endtask

  // cal_en falls at drop_periods after the first frame edge, code_in is stepped for three
  // periods, and cal_en rises again for a whole calibration.
  task automatic drop_and_restart(input real crossing, input real drop_periods, input bit stuck,
                                  input string label);
    real first_edge;
    cal_en = 1'b1;
    start_both(crossing, stuck, 1'b0, 1'b1);
    reset_release(315.0, first_edge);
    #(first_edge + drop_periods * PERIOD_NS - $realtime);
    if (drop_periods > LONGEST_PERIODS + 1 && stuck) begin
      nominal.check_fault(first_edge, label);
      stretched.check_fault(first_edge, label);
    end else if (drop_periods > LONGEST_PERIODS + 1) begin
      nominal.check_calibration(first_edge, label);
      stretched.check_calibration(first_edge, label);
    end
    cal_en = 1'b0;
    for (int step = 0; step < 3; step++) begin
      code_in = 5'(7 + 9 * step);
      wait_phase(45.0);
      nominal.check_manual(code_in, $sformatf("%s, manual step %0d", label, step));
      stretched.check_manual(code_in, $sformatf("%s, manual step %0d", label, step));
      wait_phase(200.0);
    end

    start_both(crossing, 1'b0, 1'b0, 1'b1);
    cal_en     = 1'b1;
    first_edge = next_zero_edge($realtime);
    #(first_edge + LONGEST_PERIODS * PERIOD_NS - $realtime);
    wait_periods(3);
    nominal.check_calibration(first_edge, {label, ", after cal_en rose again"});
    stretched.check_calibration(first_edge, {label, ", after cal_en rose again"});
  endtask

  // code_in is changed at 180 degrees, must not reach the bank before the 0 degree edge, and
  // must be there after it.
  task automatic manual_codes();
    real first_edge;
    logic [4:0] previous;
    cal_en = 1'b0;
    start_both(31.5, 1'b0, 1'b0, 1'b1);
    code_in = 5'd31;
    reset_release(315.0, first_edge);
    #(first_edge - $realtime);
    for (int value = 0; value < 32; value++) begin
      previous = code_in;
      wait_phase(180.0);
      code_in = 5'(value);
      wait_phase(300.0);
      nominal.check_manual(previous, $sformatf("code_in %0d before the frame edge", value));
      stretched.check_manual(previous, $sformatf("code_in %0d before the frame edge", value));
      wait_phase(45.0);
      nominal.check_manual(code_in, $sformatf("code_in %0d", value));
      stretched.check_manual(code_in, $sformatf("code_in %0d", value));
    end
    nominal.check_servo_speed(first_edge, "manual codes");
    stretched.check_servo_speed(first_edge, "manual codes");
    nominal.verify(nominal.misplaced == 0, "manual codes: edges off their quadrant");
    stretched.verify(stretched.misplaced == 0, "manual codes: edges off their quadrant");
  endtask

  // The lag moves after the check frames, as a supply or temperature step would, so the search
  // can run into either end of the range.
  task automatic drift_during_search(input real crossing, input real drifted, input string label);
    real first_edge;
    cal_en = 1'b1;
    start_both(crossing, 1'b0, 1'b0, 1'b1);
    reset_release(315.0, first_edge);
    #(first_edge + CHECK_END_PERIODS * PERIOD_NS + 0.1 * PERIOD_NS - $realtime);
    nominal.chain.crossing   = drifted;
    stretched.chain.crossing = drifted;
    #(first_edge + LONGEST_PERIODS * PERIOD_NS - $realtime);
    wait_periods(3);
    nominal.check_calibration(first_edge, label);
    stretched.check_calibration(first_edge, label);
  endtask

  // Reset in the middle of a search, then a whole calibration from the new release
  task automatic reset_mid_search(input real crossing);
    real first_edge;
    cal_en = 1'b1;
    start_both(crossing, 1'b0, 1'b0, 1'b1);
    reset_release(315.0, first_edge);
    #(first_edge + 12.6 * PERIOD_NS - $realtime);
    calibrate_from_reset(crossing, 315.0, "reset during the search");
  endtask

  int  total_failures;
  int  total_checks;

  initial begin
    // every half step of the range, which reaches each of the 32 codes
    for (int word = 0; word < 62; word++)
      calibrate_from_reset(word + 0.5, 315.0, $sformatf("crossing at word %0d.5", word));
    $display("nominal: cal_done %0.3f periods (%0.1f us) after a reset release at 315 degrees",
             (nominal.done_time - release_time) / PERIOD_NS,
             (nominal.done_time - release_time) / 1000.0);

    // crossings off the half-step centre
    for (int word = 0; word < 62; word += 5) begin
      calibrate_from_reset(word + 0.1, 315.0, $sformatf("crossing at word %0d.1", word));
      calibrate_from_reset(word + 0.9, 315.0, $sformatf("crossing at word %0d.9", word));
    end

    // range that does not cross 90 degrees, and a stuck decision
    fault_from_reset(-0.5, 1'b0, 1'b0, "code 0 reads past");
    fault_from_reset(62.5, 1'b0, 1'b0, "code 31 reads short");
    fault_from_reset(30.5, 1'b1, 1'b0, "decision held high");
    fault_from_reset(30.5, 1'b0, 1'b1, "decision held low");

    // reset released in every quadrant and at the window's edges
    for (int index = 0; index < 14; index++)
      for (int choice = 0; choice < 4; choice++)
        calibrate_from_reset(release_crossing(choice), release_phase(index),
                             $sformatf("release at %0.1f degrees, crossing at word %0.1f",
                                       release_phase(index), release_crossing(choice)));

    // cal_en dropped in each part of the sequence and raised again
    drop_and_restart(12.5, 3.3, 1'b0, "cal_en low in the settle wait");
    drop_and_restart(45.5, 6.6 + 2.0, 1'b0, "cal_en low in the check frames");
    drop_and_restart(25.5, 6.0 + 4.0 + 4.7, 1'b0, "cal_en low in the search");
    drop_and_restart(50.5, 30.2, 1'b0, "cal_en low after cal_done");
    drop_and_restart(8.5, 30.2, 1'b1, "cal_en low after cal_err");

    drift_during_search(61.5, 70.0, "lag drifts past code 31 in the search");
    drift_during_search(0.5, -5.0, "lag drifts below code 0 in the search");

    reset_mid_search(37.5);
    manual_codes();

    nominal.check_coverage();
    stretched.check_coverage();

    total_failures = nominal.failures + stretched.failures;
    total_checks   = nominal.checks + stretched.checks;
    $display("nominal: %0d checks, %0d failed", nominal.checks, nominal.failures);
    $display("frame3_settle4: %0d checks, %0d failed", stretched.checks, stretched.failures);
    $display("failures = %0d", total_failures);
    $display("checks = %0d", total_checks);
    $finish;
  end

endmodule
