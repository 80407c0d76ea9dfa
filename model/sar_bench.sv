// Self-checking bench of the trim search, with mb_sar inside the real-number model of Maiden-bias.

`timescale 1ns / 1ps

module sar_bench;

  parameter real VDD      = 1.8;
  parameter real RAMP_NS  = 20.0;
  parameter int unsigned WAIT_CYCLES = 5;
  parameter int unsigned CYCLE_LIMIT = 2000;

  localparam real PERIOD_NS   = 1000.0;
  localparam real CROSSING_NS = RAMP_NS * 1.62 / VDD;
  localparam real CLOCK_DELAY_NS = (CROSSING_NS - 5.0) - PERIOD_NS * $floor((CROSSING_NS - 5.0) / PERIOD_NS);
  localparam real READY_LIMIT_US = 30.0;
  localparam real SETTLE_NS = 5000.0;
  localparam int  SAMPLES = 2048;

  // cmp_en rises with the load of 128 and falls with done
  localparam int ENABLE_EDGE = 3;
  // In the high range lna_join falls when the bit 6 trial starts, after the settle wait
  localparam int JOIN_OFF_EDGE = ENABLE_EDGE + WAIT_CYCLES + 1;
  // iout in the high range against ten times the low range's, once the join has had 10 TAU_JOIN
  localparam real RANGE_TOLERANCE = 1e-3;

  `include "bench_model.svh"

  // Results
  int failures = 0;
  int searches = 0;
  int last_code, last_done_edge;

  task automatic fail(input string scenario, input string message);
    failures++;
    $display("FAIL %s: %s", scenario, message);
  endtask

  // Cycle watchdog
  int edges = 0;

  always @(posedge clk) begin
    edges++;
    if (edges >= CYCLE_LIMIT) begin
      fail("watchdog", $sformatf("bench still running after %0d clock cycles", CYCLE_LIMIT));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Transitions of the outputs during one search
  int done_rises, done_falls, enable_rises, enable_falls;
  real done_time;

  always @(posedge done) begin
    done_rises++;
    done_time = $realtime;
  end
  always @(negedge done) done_falls++;
  always @(posedge dut.cmp_en) enable_rises++;
  always @(negedge dut.cmp_en) enable_falls++;

  // iout after done, one sample per model step, 1 ns after the model updates it
  real sample_time[0:SAMPLES-1];
  real sample_iout[0:SAMPLES-1];
  int  sample_count = 0;
  bit  sampling = 1'b0;

  always @(posedge done) sample_count = 0;

  initial begin
    #1;
    forever begin
      if (sampling && done && sample_count < SAMPLES) begin
        sample_time[sample_count] = $realtime;
        sample_iout[sample_count] = iout;
        sample_count++;
      end
      #(dut.STEP_NS);
    end
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // The copy against the trial code at every decision, while following is set. During the search it feeds
  // rsense alone, so iout must carry nothing.
  bit  following = 1'b0;
  int  follow_misses = 0;
  string follow_first;

  always @(negedge clk)
    if (following && dut.cmp_en) begin : follow_check
      real ideal;
      ideal = dut.COPY_GAIN * mirror_copy(trim_current(dut.i_core, code));
      if (magnitude(dut.i_sense - ideal) > 0.01 * ideal || iout != 0.0) begin
        if (follow_misses == 0)
          follow_first = $sformatf("sense copy %.4g uA and iout %.4g uA at code %0d, ideal %.4g uA and 0",
                                   dut.i_sense * 1e6, iout * 1e6, code, ideal * 1e6);
        follow_misses++;
      end
    end

  // range_q, lna_join and lna_on on every edge of a search, against the range that the wake sampled. They stay
  // low through a search in the low range.
  bit    sampled_range = 1'b0;
  int    range_misses = 0;
  string range_first;

  task automatic check_range_outputs(input int cycle);
    logic       loaded, finished;
    logic [2:0] expected, seen;
    loaded   = sampled_range && cycle >= ENABLE_EDGE;
    finished = sampled_range && cycle >= DONE_EDGE;
    expected = {loaded, loaded && cycle < JOIN_OFF_EDGE || finished, finished};
    seen     = {dut.range_q, dut.lna_join, dut.lna_on};
    if (seen !== expected) begin
      if (range_misses == 0)
        range_first = $sformatf("%b on edge %0d where %b was expected", seen, cycle, expected);
      range_misses++;
    end
  endtask

  // Trim arithmetic from the model's own equations
  function automatic real mirror_copy(input real trim);
    return trim > 0.0 ? dut.I_MIRROR_FIT * (trim / dut.I_MIRROR_FIT) ** dut.MIRROR_EXPONENT : 0.0;
  endfunction

  function automatic real trim_current(input real core, input real trial);
    return core * dut.TRIM_GAIN * trial / 128.0;
  endfunction

  function automatic real settled_sense(input real core, input int trial);
    return dut.COPY_GAIN * mirror_copy(trim_current(core, trial)) * dut.R_SENSE;
  endfunction

  // Core current that puts the threshold halfway between the settled sense voltages of codes k and k + 1.
  // The copy follows a power law, so we solve for the scale of sense = scale * code ** exponent.
  function automatic real core_between(input int k, input real offset);
    real exponent, scale;
    exponent = dut.MIRROR_EXPONENT;
    scale = 2.0 * (vref + offset) / (real'(k) ** exponent + real'(k + 1) ** exponent);
    return dut.I_MIRROR_FIT * 128.0 / dut.TRIM_GAIN
           * (scale / (dut.R_SENSE * dut.COPY_GAIN * dut.I_MIRROR_FIT)) ** (1.0 / exponent);
  endfunction

  // The code of a search whose every trial settles
  function automatic int settled_code(input real core, input real offset);
    int best = 0;
    for (int trial = 0; trial < 256; trial++)
      if (settled_sense(core, trial) - vref <= offset) best = trial;
    return best;
  endfunction

  // The code that the search reaches, with the sense node short of its settled value at each decision. The copy
  // and the sense node are two first-order lags in series (TAU_MIRROR, then R_SENSE with its capacitance), so
  // we carry both states across each trial in closed form. The first trial lasts WAIT_CYCLES + 1 cycles, those
  // marked in LONG_TRIALS two and the others one, and each decision comes half a period before the trial ends.
  // With WAIT_CYCLES at 0 a one-cycle first trial leaves about an eighth of the step on 3 pF, so codes just
  // below 128 end on 128.
  function automatic int expected_code(input real core, input real offset, input real c_sense);
    real tau_copy, tau_sense, copy, sense, target;
    int  trial, cycles;
    tau_copy  = dut.TAU_MIRROR * 1e9;
    tau_sense = dut.R_SENSE * (c_sense + dut.C_SENSE_CHIP) * 1e9;
    // Equal time constants have a closed form of their own, which we avoid by parting them slightly
    if (magnitude(tau_sense - tau_copy) < 1e-3 * tau_copy) tau_sense = 1.001 * tau_copy;
    copy  = 0.0;
    sense = 0.0;
    trial = 0;
    for (int index = 7; index >= 0; index--) begin
      trial  = trial | (1 << index);
      cycles = index == 7 ? WAIT_CYCLES + 1 : (dut.sar.LONG_TRIALS[index] ? 2 : 1);
      target = settled_sense(core, trial) / dut.R_SENSE;
      lag(copy, sense, target, tau_copy, tau_sense, (cycles - 0.5) * PERIOD_NS);
      if (sense - vref > offset) trial = trial & ~(1 << index);
      lag(copy, sense, target, tau_copy, tau_sense, 0.5 * PERIOD_NS);
    end
    return trial;
  endfunction

  // Copy current and sense voltage after time (ns) toward a copy current target
  task automatic lag(inout real copy, inout real sense, input real target, input real tau_copy,
                     input real tau_sense, input real time_ns);
    real start, shared;
    start  = copy - target;
    shared = dut.R_SENSE * start * tau_copy / (tau_copy - tau_sense);
    copy   = target + start * $exp(-time_ns / tau_copy);
    sense  = target * dut.R_SENSE + (sense - target * dut.R_SENSE - shared) * $exp(-time_ns / tau_sense)
             + shared * $exp(-time_ns / tau_copy);
  endtask

  // Supply and wake
  task automatic power_down();
    wake = 1'b0;
    vdd  = 0.0;
    repeat (3) @(posedge clk);
  endtask

  // Wake with the supply up, 5 ns after a rising edge
  task automatic wake_up(output real wake_time);
    @(posedge clk);
    #5;
    wake = 1'b1;
    wake_time = $realtime;
  endtask

  // Time from the supply ramp until the model's core is within 0.01% of its final current, from the model's
  // start-up equations. The kick fires the injector during the ramp if its share of the edge reaches V_INJECT;
  // otherwise the stack's lag takes the start node the rest of the way.
  function automatic real core_ready_ns();
    real kick, fire_ns;
    kick = dut.C_KICK / (dut.C_KICK + dut.C_START) * VDD;
    if (kick >= dut.V_INJECT) fire_ns = RAMP_NS * dut.V_INJECT / kick;
    else fire_ns = RAMP_NS + 1e9 * dut.TAU_STACK * $ln((VDD - kick) / (VDD - dut.V_INJECT));
    return fire_ns + 1e9 * (dut.T_CORE_DELAY + dut.TAU_CORE * $ln(1e4));
  endfunction

  // The first decision comes half a period before the end of the first trial, whose wait doubles as the
  // core's. When that is too soon for the core, the supply comes up first and wake rises once the core has
  // settled, and ready counts from wake instead of from the crossing.
  localparam real FIRST_DECISION_NS = (ENABLE_EDGE + WAIT_CYCLES + 0.5) * PERIOD_NS;
  bit warm_wake;

  // A power cycle with the core set to land between codes 100 and 101, and the code the search must reach
  task automatic restart_at_100(input real offset, input real c_sense, output int expected, output real reference);
    real core;
    power_down();
    core = core_between(100, offset);
    dut.i_core_set = core;
    dut.offset     = offset;
    expected = expected_code(core, offset, c_sense);
    power_up(reference);
  endtask

  task automatic power_up(output real reference);
    if (!warm_wake) begin
      ramp_and_wake(reference);
    end else begin
      @(posedge clk);
      for (int step = 1; step <= RAMP_NS; step++) begin
        #1;
        vdd = VDD * step / RAMP_NS;
      end
      #(core_ready_ns());
      wake_up(reference);
    end
  endtask

  // One search, from a wake that has just risen or rises within the first cycle
  task automatic check_search(input string scenario, input int expected, input real reference);
    int  wake_edge, done_edge, enable_on, enable_off, cycle, last_edge;
    real final_iout, settled_time, ready_us;

    wake_edge  = edges;
    done_edge  = -1;
    enable_on  = -1;
    enable_off = -1;
    done_rises = 0;
    done_falls = 0;
    enable_rises = 0;
    enable_falls = 0;
    follow_misses = 0;
    range_misses = 0;
    sampling = 1'b1;
    searches++;

    // Edges up to done, then the settle window
    cycle = 0;
    last_edge = DONE_EDGE + 10;
    while (cycle < last_edge) begin
      @(posedge clk);
      #1;
      cycle = edges - wake_edge;
      check_range_outputs(cycle);
      if (dut.cmp_en && enable_on < 0) enable_on = cycle;
      if (!dut.cmp_en && enable_on >= 0 && enable_off < 0) enable_off = cycle;
      if (done && done_edge < 0) begin
        done_edge = cycle;
        last_edge = done_edge + int'(SETTLE_NS / PERIOD_NS);
      end
    end
    sampling = 1'b0;

    if (done_edge < 0) begin
      fail(scenario, $sformatf("done expected by edge %0d, not seen in %0d edges", DONE_EDGE, cycle));
      return;
    end

    if (code !== 8'(expected))
      fail(scenario, $sformatf("code expected %0d, seen %0d", expected, code));
    if (done_edge != DONE_EDGE)
      fail(scenario, $sformatf("done expected on edge %0d after wake, seen on edge %0d", DONE_EDGE, done_edge));
    if (done_rises != 1 || done_falls != 0 || done !== 1'b1)
      fail(scenario, $sformatf("done expected to rise once and stay high, seen %0d rises and %0d falls",
                               done_rises, done_falls));
    if (enable_on != ENABLE_EDGE || enable_off != done_edge || enable_rises != 1 || enable_falls != 1)
      fail(scenario, $sformatf({"cmp_en expected high from edge %0d to edge %0d, seen from %0d to %0d ",
                                "with %0d rises and %0d falls"}, ENABLE_EDGE, DONE_EDGE, enable_on, enable_off,
                               enable_rises, enable_falls));
    if (following && follow_misses > 0)
      fail(scenario, $sformatf("iout expected within 1%% of the trial code at each decision, %0d misses, first %s",
                               follow_misses, follow_first));
    if (range_misses > 0)
      fail(scenario, $sformatf("{range_q, lna_join, lna_on} wrong on %0d edges in range %0d, first %s", range_misses,
                               sampled_range, range_first));

    // Ready: done, and iout within 2% of its value at the end of the window
    final_iout   = sample_iout[sample_count - 1];
    settled_time = done_time;
    for (int index = 0; index < sample_count - 1; index++)
      if (magnitude(sample_iout[index] - final_iout) > 0.02 * magnitude(final_iout))
        settled_time = sample_time[index + 1];
    ready_us = (settled_time - reference) / 1000.0;
    if (ready_us > READY_LIMIT_US)
      fail(scenario, $sformatf("ready expected within %.1f us, seen %.3f us", READY_LIMIT_US, ready_us));

    $display("%-28s code %3d (expected %3d), done on edge %0d, ready %.3f us, iout %.4f uA", scenario, code,
             expected, done_edge, ready_us, final_iout * 1e6);
    last_code      = code;
    last_done_edge = done_edge;
  endtask

  // iout once the nine groups have had 10 TAU_JOIN since done, against ten times a search in the low range
  task automatic check_high_iout(input string scenario, input real low_iout);
    real ratio;
    while ($realtime < done_time + 10.0 * dut.TAU_JOIN * 1e9) @(posedge clk);
    #1;
    ratio = iout / low_iout;
    if (magnitude(ratio - (1.0 + dut.LNA_GROUPS)) > RANGE_TOLERANCE * (1.0 + dut.LNA_GROUPS))
      fail(scenario, $sformatf("iout expected %0d times %.4f uA within %.1f%%, seen %.4f uA", 1 + dut.LNA_GROUPS,
                               low_iout * 1e6, 100.0 * RANGE_TOLERANCE, iout * 1e6));
  endtask

  // A fresh wake on a supply ramp, with the core current, offset and sense capacitance given
  task automatic fresh_search(input string scenario, input real core, input real offset, input real c_sense,
                              input int k);
    real reference;
    int  expected;
    power_down();
    dut.i_core_set = core;
    dut.offset     = offset;
    dut.c_sense    = c_sense;
    if (settled_code(core, offset) != k)
      fail(scenario, $sformatf("bench arithmetic gives code %0d for k %0d", settled_code(core, offset), k));
    expected = expected_code(core, offset, c_sense);
    power_up(reference);
    check_search(scenario, expected, reference);
  endtask

  // Scenarios
  int spread[18] = '{0, 1, 2, 3, 7, 31, 63, 64, 100, 127, 128, 129, 170, 191, 200, 253, 254, 255};
  int offset_codes[4] = '{1, 64, 128, 255};
  int settle_codes[4] = '{1, 127, 128, 254};
  // One code on each side of the level at which the nine groups wait through the search
  int range_codes[2] = '{64, 170};

  initial begin : scenarios
    real offset, c_default, c_max, core, wake_time, reference, low_iout, high_iout;
    int  expected, first_code, low_code, low_done_edge;

    offset    = dut.OFFSET;
    c_default = dut.C_SENSE;
    warm_wake = FIRST_DECISION_NS < core_ready_ns();
    if (warm_wake) $display("WAIT_CYCLES %0d: done on edge %0d, wake once the core has settled", WAIT_CYCLES, DONE_EDGE);
    else $display("WAIT_CYCLES %0d: done on edge %0d, wake at the crossing", WAIT_CYCLES, DONE_EDGE);
    // 3 pF is the most the sense pin may carry outside the chip
    c_max = 3e-12;

    // 1. Core currents over the trim range and past both ends
    foreach (spread[index])
      fresh_search($sformatf("core k %0d", spread[index]), core_between(spread[index], offset), offset, c_default,
                   spread[index]);
    fresh_search("core below code 255", 0.6 * core_between(255, offset), offset, c_default, 255);
    fresh_search("core above code 1", 2.0 * core_between(0, offset), offset, c_default, 0);

    // 2. Comparator offsets of both signs
    foreach (offset_codes[index]) begin
      fresh_search($sformatf("offset +4 mV k %0d", offset_codes[index]), core_between(offset_codes[index], 4e-3),
                   4e-3, c_default, offset_codes[index]);
      fresh_search($sformatf("offset -4 mV k %0d", offset_codes[index]), core_between(offset_codes[index], -4e-3),
                   -4e-3, c_default, offset_codes[index]);
    end

    // 3. Sense capacitance at its maximum
    foreach (settle_codes[index])
      fresh_search($sformatf("sense 3 pF k %0d", settle_codes[index]), core_between(settle_codes[index], offset),
                   offset, c_max, settle_codes[index]);
    dut.c_sense = c_default;

    // 4. Wake falls during the bit 6 trial, then a new wake with the supply up
    restart_at_100(offset, c_default, expected, reference);
    repeat (DONE_EDGE - 12) @(posedge clk);
    #250;
    if (code === 8'd0 || dut.cmp_en !== 1'b1)
      fail("abort", $sformatf("search expected running before wake falls, seen code %0d, cmp_en %b", code,
                              dut.cmp_en));
    wake = 1'b0;
    #0.001;
    if (code !== 8'd0 || done !== 1'b0 || dut.cmp_en !== 1'b0)
      fail("abort at once", $sformatf("code 0, done 0, cmp_en 0 expected, seen code %0d, done %b, cmp_en %b", code,
                                      done, dut.cmp_en));
    repeat (3) @(posedge clk);
    #1;
    if (code !== 8'd0 || done !== 1'b0 || dut.cmp_en !== 1'b0)
      fail("abort 3 cycles on", $sformatf("code 0, done 0, cmp_en 0 expected, seen code %0d, done %b, cmp_en %b",
                                          code, done, dut.cmp_en));
    wake_up(wake_time);
    check_search("abort then wake", expected, wake_time);

    // 5. Second wake with the supply up, iout following the trial codes
    fresh_search("first wake", core_between(170, offset), offset, c_default, 170);
    first_code = code;
    repeat (3) @(posedge clk);
    #5;
    wake = 1'b0;
    repeat (3) @(posedge clk);
    following = 1'b1;
    wake_up(wake_time);
    check_search("second wake", first_code, wake_time);
    following = 1'b0;

    // 6. The high range against the same search in the low range
    foreach (range_codes[index]) begin
      range = 1'b0;
      sampled_range = 1'b0;
      fresh_search($sformatf("range low k %0d", range_codes[index]), core_between(range_codes[index], offset), offset,
                   c_default, range_codes[index]);
      low_code      = last_code;
      low_done_edge = last_done_edge;
      low_iout      = iout;

      range = 1'b1;
      sampled_range = 1'b1;
      fresh_search($sformatf("range high k %0d", range_codes[index]), core_between(range_codes[index], offset), offset,
                   c_default, range_codes[index]);
      if (last_code != low_code || last_done_edge != low_done_edge)
        fail("range high", $sformatf("code %0d and done on edge %0d expected as in the low range, seen %0d and %0d",
                                     low_code, low_done_edge, last_code, last_done_edge));
      check_high_iout($sformatf("range high k %0d", range_codes[index]), low_iout);
    end

    // 7. range raised during a search, and still high when done rises: the search stays in the low range
    range = 1'b0;
    sampled_range = 1'b0;
    restart_at_100(offset, c_default, expected, reference);
    fork
      check_search("range raised in the search", expected, reference);
      begin
        repeat (DONE_EDGE - 12) @(posedge clk);
        #250;
        range = 1'b1;
      end
    join
    low_iout = iout;

    // 8. The next wake takes the high range
    wake = 1'b0;
    repeat (3) @(posedge clk);
    sampled_range = 1'b1;
    wake_up(wake_time);
    check_search("wake after range rose", expected, wake_time);
    check_high_iout("wake after range rose", low_iout);

    // 9. range lowered while done is high: ignored until wake falls, which clears the range outputs
    range = 1'b0;
    high_iout = iout;
    repeat (5) @(posedge clk);
    #1;
    if ({dut.range_q, dut.lna_join, dut.lna_on} !== 3'b111 || done !== 1'b1 || code !== 8'(expected)
        || magnitude(iout - high_iout) > RANGE_TOLERANCE * high_iout)
      fail("range lowered after done", $sformatf({"{range_q, lna_join, lna_on} 111, done 1, code %0d and iout %.4f uA ",
                                                  "expected, seen %b, %b, %0d and %.4f uA"}, expected, high_iout * 1e6,
                                                 {dut.range_q, dut.lna_join, dut.lna_on}, done, code, iout * 1e6));
    wake = 1'b0;
    #0.001;
    if ({dut.range_q, dut.lna_join, dut.lna_on} !== 3'b000)
      fail("range lowered, wake low", $sformatf("{range_q, lna_join, lna_on} 000 expected at once, seen %b",
                                                {dut.range_q, dut.lna_join, dut.lna_on}));
    repeat (3) @(posedge clk);
    sampled_range = 1'b0;
    wake_up(wake_time);
    check_search("wake after range fell", expected, wake_time);
    if (magnitude(iout - low_iout) > RANGE_TOLERANCE * low_iout)
      fail("wake after range fell", $sformatf("iout expected %.4f uA as in the low range, seen %.4f uA", low_iout * 1e6,
                                              iout * 1e6));

    $display("%0d searches in %0d clock cycles", searches, edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
