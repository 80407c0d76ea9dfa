// Real-number model of Maiden-bias for chip simulation. Each analog block is its own short equation, with
// values that model/fit.py takes from runs of that block alone, and the trim search is the mb_sar RTL itself.
// The analog states advance in fixed steps of STEP_NS; the comparator decides on the falling clock edge as
// the StrongARM does.

`timescale 1ns / 1ps

module maiden_bias_model #(
    // The defaults are the fit at tt that model_startup makes in signoff, from the drawn blocks' extracted
    // netlists. tests/test_model_defaults.py refits them the same way and holds them to within 0.5%. The logic
    // bench runs on them.

    // Start-up
    parameter real I_PULLUP        = 1.715e-8,   // A, pull-up current at VDD_FIT once the core is live
    parameter real VDD_FIT         = 1.8,        // V
    parameter real V_PULLUP        = 0.9054,     // V, threshold of the live pull-up's square law
    parameter real C_KICK          = 1.022e-13,  // F, kick capacitor from vdd to the start node
    parameter real C_START         = 2.687e-14,  // F, the start node's own capacitance to vss
    parameter real TAU_STACK       = 1.769e-4,   // s, lag of the start node behind the supply through the stack
    parameter real V_INJECT        = 0.619,      // V, start node level at which the injector fires the core

    // Core
    parameter real I_CORE          = 1.001e-5,   // A
    parameter real T_CORE_DELAY    = 7.25e-7,    // s, from the injector firing to the core's rise
    parameter real TAU_CORE        = 3.727e-7,   // s

    // Trim array and mirror
    parameter real TRIM_GAIN       = 0.2503,     // trim current at code 128 over the core current
    parameter real HALF_UNIT       = 0.5058,     // LSBs that the half-unit cell adds once done is high
    parameter real COPY_GAIN       = 3.991,      // copy current over the trim current, at I_MIRROR_FIT
    parameter real I_MIRROR_FIT    = 2.5e-6,     // A, trim current of a calibrated output
    parameter real MIRROR_EXPONENT = 1.0025,     // power law of the copy's current about I_MIRROR_FIT, 1 for a ratio
    parameter real TAU_MIRROR      = 7.741e-8,   // s
    parameter real TAU_JOIN        = 3.390e-7,   // s, the joined gate nodes plna and pgate in the high range
    parameter real C_SENSE_CHIP    = 2.257e-13,  // F, mirror, comparator input and wiring on rsense

    // Comparator
    parameter real OFFSET          = -3.125e-5,  // V, sense minus vref at which the decision turns high

    // Environment and steps
    parameter real R_SENSE         = 60e3,       // Ohm, precision resistor on rsense
    parameter real C_SENSE         = 3e-12,      // F, pad, lead and resistor on rsense
    parameter real STEP_NS         = 5.0,
    parameter int unsigned WAIT_CYCLES = 5,
    parameter int unsigned LNA_GROUPS  = 9       // output groups that join the copy in the high range
) (
    input  real        vdd,
    input  logic       clk,
    input  logic       wake,
    input  logic       range,      // 0 for 10 uA, 1 for 100 uA
    input  real        vref,
    output real        rsense,     // V, sense node
    output real        iout,       // A, sourced into the load
    output logic       done,
    output logic [7:0] code
);

  // Values a bench may move between runs, by hierarchical reference
  real i_core_set = I_CORE;
  real offset     = OFFSET;
  real c_sense    = C_SENSE;

  // States
  logic cmp = 1'b0;
  logic cmp_en;
  logic range_q, lna_join, lna_on;
  logic live = 1'b0;
  real  t_fire = 0.0;
  real  v_start = 0.0;
  real  vdd_last = 0.0;
  real  i_pullup = 0.0;
  real  i_core = 0.0;
  real  i_trim = 0.0;
  real  i_copy = 0.0;
  real  i_lna = 0.0;
  real  i_sense = 0.0;

  initial begin
    rsense = 0.0;
    iout   = 0.0;
  end

  function automatic real settle(input real value, input real target, input real tau, input real dt);
    return target + (value - target) * $exp(-dt / tau);
  endfunction

  always #(STEP_NS) begin : analog_step
    real now, dt, copy, sense_tau;
    now = $realtime * 1e-9;
    dt  = STEP_NS * 1e-9;

    // Pull-up stack, a long-channel PMOS in saturation
    i_pullup = vdd > V_PULLUP ? I_PULLUP * ((vdd - V_PULLUP) / (VDD_FIT - V_PULLUP)) ** 2 : 0.0;

    // Start-up: the kick capacitor lifts the start node by its share of every supply edge, and the stack pulls it
    // toward the supply with its own lag. The discharge holds it at vss once the core is live, and its drain
    // junction keeps it from going much below. Below the injector's threshold no core can run.
    if (vdd < V_INJECT) live = 1'b0;
    if (live) begin
      v_start = 0.0;
    end else begin
      v_start = v_start + C_KICK / (C_KICK + C_START) * (vdd - vdd_last)
                + (vdd - v_start) * (1.0 - $exp(-dt / TAU_STACK));
      if (v_start < 0.0) v_start = 0.0;
      if (v_start >= V_INJECT) begin
        live    = 1'b1;
        t_fire  = now;
        v_start = 0.0;
      end
    end
    vdd_last = vdd;

    // Core: a first-order rise once the injector has fired
    if (live && now > t_fire + T_CORE_DELAY)
      i_core = i_core_set * (1.0 - $exp(-(now - t_fire - T_CORE_DELAY) / TAU_CORE));
    else
      i_core = 0.0;

    // Trim array, code/128 of the core current, and the one mirror copy, steered to rsense during the search
    // and to iout once done
    i_trim    = i_core * TRIM_GAIN * (real'(code) + (done ? HALF_UNIT : 0.0)) / 128.0;
    copy      = i_trim > 0.0 ? I_MIRROR_FIT * (i_trim / I_MIRROR_FIT) ** MIRROR_EXPONENT : 0.0;
    i_copy    = settle(i_copy, COPY_GAIN * copy, TAU_MIRROR, dt);

    // High range: i_lna follows LNA_GROUPS x i_copy with TAU_JOIN while lna_join is high and holds while it is
    // low, so the groups wait at their code 128 level through the search. iout takes them once lna_on is high.
    if (lna_join) i_lna = settle(i_lna, LNA_GROUPS * i_copy, TAU_JOIN, dt);
    iout      = done ? i_copy + (lna_on ? i_lna : 0.0) : 0.0;
    i_sense   = done ? 0.0 : i_copy;
    sense_tau = R_SENSE * (c_sense + C_SENSE_CHIP);
    rsense    = settle(rsense, i_sense * R_SENSE, sense_tau, dt);
  end

  // Comparator: high when the sense node is above vref by more than the offset
  always @(negedge clk)
    if (cmp_en) cmp <= (rsense - vref) > offset;

  mb_sar #(.WAIT_CYCLES(WAIT_CYCLES)) sar (
      .clk     (clk),
      .wake    (wake),
      .cmp     (cmp),
      .range   (range),
      .code    (code),
      .done    (done),
      .cmp_en  (cmp_en),
      .range_q (range_q),
      .lna_join(lna_join),
      .lna_on  (lna_on)
  );

endmodule
