`timescale 1ns / 1fs

// Testbench of taufbsd_cal around the real-number model of the modulator
module tb_taufbsd_cal;

  // The offset suite runs the default COUNT_LEN of the logic, the sequence
  // suite a short one given by -DTB_COUNT_LEN
`ifdef TB_COUNT_LEN
  localparam int COUNT_LEN = `TB_COUNT_LEN;
`else
  localparam int COUNT_LEN = 8192;
`endif
  localparam int THRESHOLD_EXTRA = 2;

  localparam realtime PERIOD = 7.8125;
  localparam real FULL_SCALE = 0.5;
  localparam int CYCLE_LIMIT_450US = 57600;
  localparam int NOISE_SEED = 1;
  int rc_thresholds[7] = '{305, 283, 263, 246, 231, 218, 206};

  // During the short Rg's far end sits on csh, so the loop has no dead zone
  // near zero. An 8192-cycle count scatters by about one count (0.12 mV), and
  // the integer compare moves the switching point half a count (0.06 mV) up.
  localparam real ROUNDING_MV = 0.061;
  localparam real COUNT_ERROR_MV = 0.12;

  // Must match the encoding inside taufbsd_cal
  localparam logic [2:0] IDLE = 3'd0, RC_RESET = 3'd1, RC_MEASURE = 3'd2, SHORT = 3'd3;
  localparam logic [2:0] TRIAL_RESET = 3'd4, SETTLE = 3'd5, COUNT = 3'd6, RELEASE = 3'd7;

  logic       clk = 1'b0;
  logic       reset = 1'b0;
  logic       cal_en = 1'b0;
  logic       dout;
  logic       rcm_trip;
  logic [5:0] trim;
  logic [5:0] trim_code;
  logic [2:0] rc;
  logic       calsh;
  logic       intrst;
  logic       rcm_run;
  logic       rcm_dir;
  logic       cal_done;

  always #(PERIOD / 2) clk = ~clk;

`ifdef TB_COUNT_LEN
  taufbsd_cal #(.COUNT_LEN(COUNT_LEN)) dut (
`else
  taufbsd_cal dut (
`endif
      .clk(clk),
      .reset(reset),
      .cal_en(cal_en),
      .dout(dout),
      .rcm_trip(rcm_trip),
      .trim(trim),
      .trim_code(trim_code),
      .rc(rc),
      .calsh(calsh),
      .intrst(intrst),
      .rcm_run(rcm_run),
      .rcm_dir(rcm_dir),
      .cal_done(cal_done)
  );

  // Modulator and rcmeter
  logic model_clk;
  logic model_gate = 1'b1;
  logic model_dout;
  logic model_trip;

  taufbsd_model model (
      .clk(model_clk),
      .trim(trim),
      .rc(rc),
      .calsh(calsh),
      .intrst(intrst),
      .rcm_run(rcm_run),
      .rcm_dir(rcm_dir),
      .dout(model_dout),
      .rcm_trip(model_trip)
  );

  // Exact counts, which the model cannot give, come from two bench sources
  // selected case by case: a pattern with exactly pattern_ones ones in any
  // COUNT_LEN bits in place of dout, and a replica that trips on the N-th
  // edge of each measurement in place of rcm_trip.
  bit   use_pattern = 0;
  bit   use_counted_trip = 0;
  logic pattern_dout = 1'b0;
  logic counted_trip = 1'b0;
  int   pattern_ones = 0;
  int   pattern_phase = 0;
  int   trip_after[4] = '{64, 64, 64, 64};
  int   counted_edges = 0;
  int   counted_measurement = 0;

  always @(negedge clk) begin
    pattern_dout <= pattern_phase < pattern_ones;
    pattern_phase = (pattern_phase + 1) % COUNT_LEN;
  end

  always @(posedge clk) begin
    if (!rcm_run) begin
      if (counted_edges != 0) counted_measurement++;
      counted_edges = 0;
      counted_trip <= 1'b0;
    end else begin
      counted_edges++;
      if (counted_edges >= trip_after[counted_measurement % 4]) counted_trip <= 1'b1;
    end
  end

  assign dout = use_pattern ? pattern_dout : model_dout;
  assign rcm_trip = use_counted_trip ? counted_trip : model_trip;

  // The model's clock stops while both of its outputs are replaced, to save
  // CPU. The gate changes only while clk is low, so it makes no edge.
  always @(negedge clk) model_gate <= !(use_pattern && use_counted_trip);
  assign model_clk = clk & model_gate;

  // Results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Output activity, counted on every change
  int activity = 0;
  always @(trim or rc or calsh or intrst or rcm_run or rcm_dir or cal_done) activity++;

  // Replica log: direction, low cycles before, and count of each measurement,
  // whichever source trips
  int direction_log[$];
  int low_cycles_log[$];
  int count_log[$];
  int replica_edges = 0;
  int replica_low = 0;
  int replica_count = 0;

  always @(posedge clk) begin
    if (!rcm_run) begin
      if (replica_edges != 0) count_log.push_back(replica_count);
      replica_edges = 0;
      replica_count = 0;
      replica_low++;
    end else begin
      if (replica_edges == 0) begin
        direction_log.push_back(rcm_dir);
        low_cycles_log.push_back(replica_low);
        replica_low = 0;
      end
      replica_edges++;
      if (!rcm_trip && replica_count < 255) replica_count++;
    end
  end

  task automatic clear_replica_log();
    counted_measurement = 0;
    direction_log.delete();
    low_cycles_log.delete();
    count_log.delete();
  endtask

  // Schedule monitor: lengths of the intrst pulses, of the gaps between them
  // while calsh is high, and of the release, sampled between clock edges
  int intrst_runs[$];
  int gap_runs[$];
  int release_cycles;
  int run_length;
  logic last_intrst, last_calsh;
  bit releasing;

  task automatic clear_schedule();
    intrst_runs.delete();
    gap_runs.delete();
    release_cycles = 0;
    run_length = 0;
    releasing = 0;
    last_intrst = intrst;
    last_calsh = calsh;
  endtask

  always @(negedge clk) begin
    if (intrst !== last_intrst || calsh !== last_calsh) begin
      if (last_intrst === 1'b1 && last_calsh === 1'b1) intrst_runs.push_back(run_length);
      else if (last_intrst === 1'b0 && last_calsh === 1'b1) gap_runs.push_back(run_length);
      if (last_calsh === 1'b1 && calsh === 1'b0) releasing = (intrst === 1'b0);
      run_length = 0;
    end
    run_length++;
    if (releasing) begin
      if (cal_done === 1'b1) releasing = 0;
      else release_cycles++;
    end
    last_intrst = intrst;
    last_calsh = calsh;
  end

  // Model settings
  real nominal_tau, nominal_vos;

  // The table holds offset + (c + 0.5) step at trim code c, in mV
  task automatic set_offset(input real offset_mv, input real step_mv);
    for (int code = -32; code < 32; code++) model.offset_mv[code + 32] = offset_mv + (code + 0.5) * step_mv;
    // The model keeps its coefficients until rc, calsh or trim moves, so a new table clears them
    model.mode_rc = -1;
  endtask

  function automatic real table_mv(input int code);
    return model.offset_mv[code + 32];
  endfunction

  // Replica time constant in clock periods, and comparator offset in mV
  task automatic set_replica(input real periods, input real vos_mv);
    use_counted_trip = 0;
    model.rcm_tau = periods / model.fclk;
    model.rcm_vos = vos_mv * 1.0e-3;
  endtask

  task automatic nominal_replica();
    use_counted_trip = 0;
    model.rcm_tau = nominal_tau;
    model.rcm_vos = nominal_vos;
  endtask

  // Count of one measurement as the model's replica makes it
  function automatic int replica_expected(input bit direction);
    real remaining, crossing;
    remaining = direction ? 0.5 + model.rcm_vos / model.vref : 0.5 - model.rcm_vos / model.vref;
    if (remaining <= 0.0) return 1;
    if (remaining >= 1.0) return 255;
    crossing = model.rcm_tau * $ln(1.0 / remaining) * model.fclk;
    if (crossing >= 254.0) return 255;
    return $rtoi($floor(crossing)) + 1;
  endfunction

  function automatic int replica_sum();
    return 2 * (replica_expected(0) + replica_expected(1));
  endfunction

  // Stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Input changes land at a given fraction of the cycle after a rising edge
  task automatic after_edge(input real fraction);
    @(posedge clk);
    #(PERIOD * fraction);
  endtask

  task automatic apply_reset();
    after_edge(0.3);
    reset = 1'b1;
    cycles(3);
    #(PERIOD * 0.4);
    reset = 1'b0;
    cycles(4);
  endtask

  task automatic set_rc_counts(input int first, input int second, input int third,
                               input int fourth);
    use_counted_trip = 1;
    trip_after[0] = first;
    trip_after[1] = second;
    trip_after[2] = third;
    trip_after[3] = fourth;
  endtask

  // Four unequal counts that add up to the given sum
  task automatic set_rc_sum(input int sum);
    int quarter, remainder;
    quarter = sum / 4;
    remainder = sum % 4;
    set_rc_counts(quarter + 3, quarter - 3 + remainder, quarter - 1, quarter + 1);
  endtask

  function automatic int rc_expected(input int sum);
    for (int code = 0; code < 7; code++) if (sum >= rc_thresholds[code]) return code;
    return 7;
  endfunction

  function automatic int expected_cycles(input int sum);
    return 6 + 4 * 16 + sum + 4 + 16 + 6 * (16 + 112 + COUNT_LEN) + 16;
  endfunction

  // Raises cal_en and waits for cal_done. cal_en stays high.
  task automatic calibrate(output int elapsed, output bit finished);
    logic done_before;
    int limit;
    limit = expected_cycles(4 * 255) + 100;
    after_edge(0.4);
    clear_replica_log();
    clear_schedule();
    done_before = cal_done;
    cal_en = 1'b1;
    elapsed = 0;
    finished = 0;
    while (elapsed < limit && !finished) begin
      @(posedge clk);
      elapsed++;
      #(PERIOD * 0.1);
      if (cal_done === 1'b0) done_before = 1'b0;
      if (cal_done === 1'b1 && done_before === 1'b0) finished = 1;
    end
  endtask

  task automatic drop_enable(input int wait_cycles);
    after_edge(0.4);
    cal_en = 1'b0;
    cycles(wait_cycles);
  endtask

  // Offset suite
  real worst_residual_mv = 0.0;
  int  longest_cycles = 0;

  function automatic real threshold_mv();
    return 1.0e3 * 2.0 * FULL_SCALE * THRESHOLD_EXTRA / COUNT_LEN;
  endfunction

  // Largest code whose table value stays at or below the count threshold
  function automatic int code_expected();
    for (int code = 31; code >= -32; code--) if (table_mv(code) <= threshold_mv()) return code;
    return -32;
  endfunction

  // The search ends at c only if the trial at c kept its bit and the trial at
  // c + 1 dropped it. A trial is sure to keep its bit below band_low and to
  // drop it above band_high, so every code for which both can happen is a
  // valid landing. The steps are wider than the band, so this is the
  // expected code alone, or it and one neighbour whose trial lies in the band.
  function automatic bit code_possible(input int code, input real band_low, input real band_high);
    return (code == -32 || table_mv(code) <= band_high) && (code == 31 || table_mv(code + 1) >= band_low);
  endfunction

  task automatic offset_case(input real offset_mv, input real step_mv);
    int elapsed, expected, lowest, highest, code;
    bit finished, counts_match;
    real residual, band_low, band_high;
    string label;
    label = $sformatf("offset %0.2f mV, step %0.2f mV", offset_mv, step_mv);
    set_offset(offset_mv, step_mv);
    nominal_replica();
    calibrate(elapsed, finished);
    check(finished, {label, ": cal_done rises"});
    check(elapsed == expected_cycles(replica_sum()), $sformatf(
          "%s: calibration takes %0d cycles, expected %0d", label, elapsed,
          expected_cycles(replica_sum())));
    check(elapsed <= CYCLE_LIMIT_450US, {label, ": calibration within 450 us"});
    if (elapsed > longest_cycles) longest_cycles = elapsed;

    band_low = threshold_mv() - COUNT_ERROR_MV;
    band_high = threshold_mv() + ROUNDING_MV + COUNT_ERROR_MV;
    expected = code_expected();
    lowest = 32;
    highest = -33;
    for (int candidate = -32; candidate < 32; candidate++)
      if (code_possible(candidate, band_low, band_high)) begin
        if (candidate < lowest) lowest = candidate;
        highest = candidate;
      end
    code = $signed(trim_code);
    residual = table_mv(code);
    $display("%s: trim_code %0d (expected %0d, %0d to %0d accepted), residual %0.3f mV, %0d cycles",
             label, code, expected, lowest, highest, residual, elapsed);
    check(int'(trim) == code + 32, {label, ": trim is trim_code + 32"});
    check(lowest <= expected && expected <= highest && highest - lowest <= 1,
          {label, ": the band holds at most one trial"});
    check(code >= lowest && code <= highest, {label, ": trim_code is an expected code"});
    if (expected > -32 && expected < 31) begin
      check(residual >= band_low - step_mv && residual <= band_high,
            {label, ": residual inside the search window"});
      check(residual <= 0.8 && residual >= -0.8, {label, ": residual within 0.8 mV"});
      if (residual > worst_residual_mv) worst_residual_mv = residual;
      if (-residual > worst_residual_mv) worst_residual_mv = -residual;
    end else begin
      check(code == expected, {label, ": trim_code saturates"});
    end

    counts_match = count_log.size() == 4;
    foreach (count_log[index])
      if (count_log[index] != replica_expected(index % 2)) counts_match = 0;
    check(counts_match, {label, ": crossing counts of the model's rcmeter"});
    check(rc == 3'(rc_expected(replica_sum())), $sformatf("%s: rc %0d, expected %0d", label, rc,
                                                          rc_expected(replica_sum())));
    drop_enable(8);
  endtask

  // Every case runs with nominal crossings, so each one also times a calibration
  task automatic offset_suite();
    real offsets[] = '{-20.0, -15.0, -6.0, -0.2, 0.2, 6.0, 15.0, 20.0};

    $display("model rcmeter: counts %0d and %0d, sum %0d, rc %0d", replica_expected(0),
             replica_expected(1), replica_sum(), rc_expected(replica_sum()));
    foreach (offsets[index]) offset_case(offsets[index], 0.65);
    offset_case(-15.0, 0.58);
    offset_case(15.0, 0.58);
    offset_case(-15.0, 0.72);
    offset_case(15.0, 0.72);
    offset_case(-25.0, 0.65);
    offset_case(25.0, 0.65);
    $display("worst residual %0.3f mV", worst_residual_mv);
    $display("calibration time: %0d cycles, %0.1f us at 128 MHz", longest_cycles,
             longest_cycles * PERIOD * 1.0e-3);
    $display("cal_cycles = %0d", longest_cycles);
    $display("worst_residual_mv = %0.4f", worst_residual_mv);
  endtask

  // Exact count threshold
  task automatic threshold_case(input int ones, input int expected);
    int elapsed;
    bit finished;
    use_pattern = 1;
    pattern_ones = ones;
    set_rc_sum(256);
    calibrate(elapsed, finished);
    check(finished && $signed(trim_code) == expected, $sformatf(
          "%0d ones of %0d: trim_code %0d, expected %0d", ones, COUNT_LEN, $signed(trim_code),
          expected));
    drop_enable(8);
    use_pattern = 0;
    use_counted_trip = 0;
  endtask

  task automatic threshold_suite();
    threshold_case(COUNT_LEN / 2 + THRESHOLD_EXTRA, 31);
    threshold_case(COUNT_LEN / 2 + THRESHOLD_EXTRA + 1, -32);
    threshold_case(COUNT_LEN / 4, 31);
  endtask

  // Sequence suite
  task automatic schedule_case();
    int elapsed;
    bit finished;
    int sum;
    // A comparator offset of 10 mV makes the two directions count 68 and 61
    set_replica(92.0, 10.0);
    sum = replica_sum();
    set_offset(4.0, 0.65);
    calibrate(elapsed, finished);
    check(finished, "schedule: calibration finishes");
    check(elapsed == expected_cycles(sum), $sformatf(
          "schedule: %0d cycles, expected %0d", elapsed, expected_cycles(sum)));
    check(direction_log.size() == 4, "schedule: four RC measurements");
    if (direction_log.size() == 4) begin
      check(direction_log[0] == 0 && direction_log[1] == 1 && direction_log[2] == 0 &&
            direction_log[3] == 1, "schedule: rcm_dir is 0, 1, 0, 1");
      check(low_cycles_log[0] >= 16, "schedule: first replica reset of 16 cycles");
      for (int index = 1; index < 4; index++)
        check(low_cycles_log[index] == 16, $sformatf(
              "schedule: replica reset %0d lasts %0d cycles", index, low_cycles_log[index]));
    end
    check(count_log.size() == 4, "schedule: four crossing counts");
    foreach (count_log[index])
      check(count_log[index] == replica_expected(index % 2), $sformatf(
            "schedule: count %0d is %0d, the model's replica gives %0d", index, count_log[index],
            replica_expected(index % 2)));
    check(rc == 3'(rc_expected(sum)), $sformatf("schedule: rc %0d, expected %0d", rc,
                                                rc_expected(sum)));
    check(rcm_run == 1'b0, "schedule: rcm_run low after the RC tune");
    check(intrst_runs.size() == 6, $sformatf("schedule: %0d intrst pulses", intrst_runs.size()));
    if (intrst_runs.size() == 6) begin
      check(intrst_runs[0] == 32, "schedule: short and first trial reset last 32 cycles");
      for (int index = 1; index < 6; index++)
        check(intrst_runs[index] == 16, $sformatf(
              "schedule: trial reset %0d lasts %0d cycles", index, intrst_runs[index]));
    end
    check(gap_runs.size() == 6, $sformatf("schedule: %0d settle and count windows", gap_runs.size()));
    foreach (gap_runs[index])
      check(gap_runs[index] == 112 + COUNT_LEN, $sformatf(
            "schedule: settle and count window %0d lasts %0d cycles", index, gap_runs[index]));
    check(release_cycles == 16, $sformatf("schedule: release lasts %0d cycles", release_cycles));
    check(calsh == 1'b0 && intrst == 1'b0, "schedule: calsh and intrst low after calibration");
    drop_enable(8);
  endtask

  task automatic rc_case(input int sum, input string how);
    int elapsed;
    bit finished;
    calibrate(elapsed, finished);
    check(finished, $sformatf("rc %s sum %0d: calibration finishes", how, sum));
    check(rc == 3'(rc_expected(sum)), $sformatf("rc %s sum %0d: code %0d, expected %0d", how,
                                                  sum, rc, rc_expected(sum)));
    drop_enable(8);
  endtask

  // Counts exactly at each threshold need the bench's replica
  task automatic rc_suite();
    for (int code = 0; code < 7; code++) begin
      set_rc_sum(rc_thresholds[code]);
      rc_case(rc_thresholds[code], "at threshold");
      set_rc_sum(rc_thresholds[code] - 1);
      rc_case(rc_thresholds[code] - 1, "below threshold");
    end
    set_rc_counts(30, 31, 29, 30);
    rc_case(120, "fast RC");
    // A meter that never trips saturates every count at 255
    set_rc_counts(1000, 1000, 1000, 1000);
    rc_case(1020, "no trip");
    // One count saturates at exactly 255, with the sum on either side of a threshold
    set_rc_counts(300, 9, 9, 9);
    rc_case(282, "one saturated count");
    set_rc_counts(300, 8, 9, 11);
    rc_case(283, "one saturated count");
    use_counted_trip = 0;
  endtask

  // cal_en held high after completion never restarts
  task automatic held_high_case();
    int elapsed, activity_before;
    bit finished;
    logic [5:0] code_before;
    logic [2:0] rc_before;
    set_offset(-3.0, 0.65);
    set_replica(86.0, 0.0);
    calibrate(elapsed, finished);
    check(finished, "held high: calibration finishes");
    check(rc == 3'(rc_expected(replica_sum())), "held high: rc code");
    code_before = trim_code;
    rc_before = rc;
    cycles(2);
    activity_before = activity;
    cycles(3 * elapsed);
    check(activity == activity_before, "held high: no output moves");
    check(cal_done == 1'b1 && trim_code == code_before && rc == rc_before,
          "held high: results kept");
    drop_enable(20);
    check(activity == activity_before, "held high: the fall of cal_en changes nothing");
  endtask

  // Pulses of 1 to 3 cycles never start a calibration
  task automatic glitch_case(input int width, input real phase);
    int activity_before;
    logic [5:0] code_before;
    logic [2:0] rc_before;
    logic done_before;
    code_before = trim_code;
    rc_before = rc;
    done_before = cal_done;
    activity_before = activity;
    after_edge(phase);
    cal_en = 1'b1;
    #(PERIOD * width);
    cal_en = 1'b0;
    cycles(20);
    check(activity == activity_before && trim_code == code_before && rc == rc_before &&
          cal_done == done_before, $sformatf("glitch of %0d cycles at phase %0.2f: nothing moves",
                                              width, phase));
  endtask

  task automatic glitch_suite();
    int elapsed;
    bit finished;
    logic [5:0] code_before;
    logic [2:0] rc_before;
    set_offset(7.0, 0.65);
    set_replica(97.0, 0.0);
    calibrate(elapsed, finished);
    check(finished, "glitch: calibration finishes");
    drop_enable(10);
    for (int width = 1; width <= 3; width++) begin
      glitch_case(width, 0.05);
      glitch_case(width, 0.5);
      glitch_case(width, 0.95);
    end

    // A 6-cycle pulse starts a calibration and aborts it at once
    code_before = trim_code;
    rc_before = rc;
    set_offset(-9.0, 0.65);
    after_edge(0.5);
    cal_en = 1'b1;
    #(PERIOD * 6);
    cal_en = 1'b0;
    cycles(20);
    check(cal_done == 1'b1 && trim_code == code_before && rc == rc_before && calsh == 1'b0 &&
          intrst == 1'b0 && rcm_run == 1'b0, "6-cycle pulse: aborted and restored");
  endtask

  // Abort in every step
  task automatic wait_for_state(input logic [2:0] state, input int measurement, input int bit_index,
                                output bit reached);
    int limit;
    limit = expected_cycles(1020) + 100;
    reached = 0;
    while (limit > 0 && !reached) begin
      @(posedge clk);
      #(PERIOD * 0.1);
      limit--;
      reached = dut.state == state && (measurement < 0 || dut.measurement == measurement) &&
                (bit_index < 0 || dut.bit_index == bit_index);
    end
  endtask

  task automatic abort_case(input logic [2:0] state, input int measurement, input int bit_index,
                            input int delay, input bit rc_complete, input string step);
    int elapsed, to_idle;
    bit finished, reached;
    logic [5:0] code_before, trim_before;
    logic [2:0] rc_before;
    logic done_before;

    // A completed calibration to fall back to
    set_offset(5.0, 0.65);
    set_replica(97.0, 0.0);
    calibrate(elapsed, finished);
    drop_enable(10);
    code_before = trim_code;
    trim_before = trim;
    rc_before = rc;
    done_before = cal_done;

    // A second one, with another offset and RC, dropped in the step
    set_offset(-11.0, 0.65);
    set_replica(80.0, 0.0);
    after_edge(0.4);
    clear_replica_log();
    cal_en = 1'b1;
    wait_for_state(state, measurement, bit_index, reached);
    check(reached, {"abort in ", step, ": step reached"});
    cycles(delay);
    after_edge(0.4);
    cal_en = 1'b0;
    to_idle = 0;
    while (dut.state != IDLE && to_idle < 10) begin
      @(posedge clk);
      #(PERIOD * 0.1);
      to_idle++;
    end
    check(to_idle == 3, $sformatf("abort in %s: ends %0d cycles after cal_en falls", step,
                                  to_idle));
    check(trim_code == code_before && trim == trim_before, {"abort in ", step, ": trim restored"});
    check(cal_done == done_before, {"abort in ", step, ": cal_done restored"});
    check(rc == (rc_complete ? 3'(rc_expected(replica_sum())) : rc_before),
          $sformatf("abort in %s: rc %0d", step, rc));
    check(calsh == 1'b0 && intrst == 1'b0 && rcm_run == 1'b0 && rcm_dir == 1'b0,
          {"abort in ", step, ": calsh, intrst and rcm_run low"});
    cycles(8);
  endtask

  task automatic abort_suite();
    int elapsed;
    bit finished, reached;
    abort_case(RC_RESET, 0, -1, 5, 0, "the first replica reset");
    abort_case(RC_MEASURE, 0, -1, 10, 0, "the first RC measurement");
    abort_case(RC_RESET, 2, -1, 3, 0, "the third replica reset");
    abort_case(RC_MEASURE, 3, -1, 20, 0, "the last RC measurement");
    abort_case(SHORT, -1, -1, 4, 1, "the short");
    abort_case(TRIAL_RESET, -1, 5, 4, 1, "the first trial reset");
    abort_case(SETTLE, -1, 3, 40, 1, "a settle");
    abort_case(COUNT, -1, 5, 10, 1, "the first count");
    abort_case(COUNT, -1, 0, 10, 1, "the last count");
    abort_case(RELEASE, -1, -1, 2, 1, "the release");

    // With no earlier calibration, an abort returns to the reset values
    apply_reset();
    set_offset(9.0, 0.65);
    set_replica(80.0, 0.0);
    after_edge(0.4);
    clear_replica_log();
    cal_en = 1'b1;
    wait_for_state(RC_MEASURE, 1, -1, reached);
    drop_enable(6);
    check(trim_code == 6'd0 && cal_done == 1'b0 && rc == 3'd3,
          "abort after reset: reset values kept");
    after_edge(0.4);
    clear_replica_log();
    cal_en = 1'b1;
    wait_for_state(COUNT, -1, 2, reached);
    drop_enable(6);
    check(trim_code == 6'd0 && cal_done == 1'b0 && rc == 3'(rc_expected(replica_sum())),
          "abort after reset: code and cal_done kept, new rc taken");

    // The next rise still calibrates
    calibrate(elapsed, finished);
    check(finished && cal_done == 1'b1, "after aborts: calibration finishes");
    drop_enable(8);
  endtask

  // Reset during a calibration
  task automatic reset_suite();
    int elapsed;
    bit finished, reached;
    set_offset(-8.0, 0.65);
    set_replica(107.0, 0.0);
    calibrate(elapsed, finished);
    drop_enable(8);
    check(finished && rc != 3'd3 && trim_code != 6'd0, "reset: a calibration to clear");

    set_offset(8.0, 0.65);
    after_edge(0.4);
    clear_replica_log();
    cal_en = 1'b1;
    wait_for_state(COUNT, -1, 2, reached);
    after_edge(0.6);
    reset = 1'b1;
    #0.2;
    check(trim_code == 6'd0 && trim == 6'b100000 && rc == 3'd3 && cal_done == 1'b0 &&
          calsh == 1'b0 && intrst == 1'b1 && rcm_run == 1'b0 && rcm_dir == 1'b0,
          "reset: outputs cleared at once");
    cal_en = 1'b0;
    cycles(4);
    check(intrst == 1'b1 && calsh == 1'b0, "reset: integrators held while reset is high");
    #(PERIOD * 0.3);
    reset = 1'b0;
    cycles(6);
    #(PERIOD * 0.1);
    check(intrst == 1'b0 && calsh == 1'b0 && rcm_run == 1'b0 && cal_done == 1'b0 &&
          trim_code == 6'd0 && rc == 3'd3 && dut.state == IDLE,
          "reset: idle with reset values after release");

    // Reset in the RC tune returns rc to its reset value
    set_replica(75.0, 0.0);
    calibrate(elapsed, finished);
    drop_enable(8);
    check(finished && rc == 3'(rc_expected(replica_sum())), "reset in the RC tune: an rc to clear");
    set_replica(107.0, 0.0);
    after_edge(0.4);
    clear_replica_log();
    cal_en = 1'b1;
    wait_for_state(RC_MEASURE, 3, -1, reached);
    after_edge(0.5);
    reset = 1'b1;
    cal_en = 1'b0;
    cycles(3);
    reset = 1'b0;
    cycles(6);
    check(rc == 3'd3 && cal_done == 1'b0 && dut.state == IDLE, "reset in the RC tune: rc is 3");

    // cal_en held high through reset gives one calibration after it
    calibrate(elapsed, finished);
    check(finished, "reset: calibration before the held reset");
    after_edge(0.5);
    reset = 1'b1;
    cycles(3);
    reset = 1'b0;
    elapsed = 0;
    while (cal_done !== 1'b1 && elapsed < expected_cycles(1020) + 100) begin
      @(posedge clk);
      elapsed++;
    end
    check(cal_done === 1'b1, "reset with cal_en high: one calibration after reset");
    cycles(2);
    begin
      int activity_before;
      activity_before = activity;
      cycles(2 * elapsed);
      check(activity == activity_before, "reset with cal_en high: no second calibration");
    end
    drop_enable(8);
  endtask

  // Main
  string suite, parameter_path;

  initial begin
    if (!$value$plusargs("suite=%s", suite)) suite = "offset";
    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "no +params=FILE with the model's nominal parameters");
    model.load_parameters(parameter_path);
    if (1.0e9 / model.fclk != PERIOD)
      $fatal(1, "the model's clock is %g Hz, the bench's period %g ns", model.fclk, PERIOD);
    model.noise_seed = NOISE_SEED;
    nominal_tau = model.rcm_tau;
    nominal_vos = model.rcm_vos;
    $display("model parameters from %s, noise estimate %0.1f nV/rtHz, seed %0d", parameter_path,
             model.noise * 1.0e9, NOISE_SEED);

    apply_reset();
    if (suite == "offset") begin
      offset_suite();
      threshold_suite();
    end else if (suite == "sequence") begin
      schedule_case();
      threshold_suite();
      rc_suite();
      held_high_case();
      glitch_suite();
      abort_suite();
      reset_suite();
    end else begin
      check(0, {"unknown suite ", suite});
    end
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    // A failed check is a figure for the row, so only a suite that ran no
    // check at all stops the run.
    if (passed == 0) $fatal(1, "taufbsd_cal %s suite ran no check", suite);
    $finish;
  end

endmodule
