// Model of Maiden-bias waking on a supply ramp, as the wake_fast and wake_slow benches run the transistors.
// Writes the waveform to model_wake.txt, one row every step, for model/fit.py.

`timescale 1ns / 1ps

module wake_tb;

  parameter real VDD      = 1.8;
  parameter real RAMP_NS  = 20.0;
  parameter real AFTER_US = 34.0;
  parameter real PERIOD_NS = 1000.0;
  parameter int unsigned WAIT_CYCLES = 5;

  localparam real CROSSING_NS = RAMP_NS * 1.62 / VDD;
  // The clock's rising edge comes 5 ns before the crossing, the latest phase for the wake synchroniser
  localparam real CLOCK_DELAY_NS = (CROSSING_NS - 5.0) - PERIOD_NS * $floor((CROSSING_NS - 5.0) / PERIOD_NS);

  `include "bench_model.svh"
`ifdef FITTED
  `include "model_params.vh"
`endif

  // Supply ramp
  always #1 vdd = $realtime < RAMP_NS ? VDD * $realtime / RAMP_NS : VDD;

  // Wake at the crossing
  initial begin
    #(CROSSING_NS);
    wake = 1'b1;
  end

  // Waveform
  integer file;
  initial begin
    file = $fopen("model_wake.txt", "w");
    $fdisplay(file, "time crossing_s i_core i_startup done iout code rsense");
    // From the crossing on, so that the logic's unknown state before the first clock edge stays out
    #(CROSSING_NS);
    forever begin
      #(dut.STEP_NS);
      $fdisplay(file, "%e %e %e %e %0d %e %0d %e", $realtime * 1e-9, CROSSING_NS * 1e-9, dut.i_core, dut.i_pullup,
                done, iout, code, rsense);
    end
  end

  initial begin
    #(CROSSING_NS + AFTER_US * 1000.0);
    $fclose(file);
    $finish;
  end

endmodule
