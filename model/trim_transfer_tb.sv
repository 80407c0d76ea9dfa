// Trim transfer of the real-number model over all 256 codes at the fitted core current, one wake a code.
// Writes trim_transfer.txt (code iout_a) into the current folder. Compiled with FITTED, it takes the fit in the
// model_params.vh on its include path.

`timescale 1ns / 1ps

module trim_transfer_tb;

  parameter real VDD      = 1.8;
  parameter real RAMP_NS  = 20.0;
  parameter int unsigned WAIT_CYCLES = 5;
  parameter int unsigned CYCLE_LIMIT = 256 * 40;

  localparam real PERIOD_NS   = 1000.0;
  localparam real CROSSING_NS = RAMP_NS * 1.62 / VDD;
  localparam real CLOCK_DELAY_NS = (CROSSING_NS - 5.0) - PERIOD_NS * $floor((CROSSING_NS - 5.0) / PERIOD_NS);

  `include "bench_model.svh"
`ifdef FITTED
  `include "model_params.vh"
`endif

  int failures = 0;
  int edges = 0;

  always @(posedge clk) begin
    edges++;
    if (edges >= CYCLE_LIMIT) begin
      failures++;
      $display("FAIL watchdog: bench still running after %0d clock cycles", CYCLE_LIMIT);
      $display("failures = %0d", failures);
      $finish;
    end
  end

  function automatic real settled_sense(input real core, input int trial);
    real trim;
    trim = core * dut.TRIM_GAIN * trial / 128.0;
    return trim > 0.0 ? dut.COPY_GAIN * dut.I_MIRROR_FIT * (trim / dut.I_MIRROR_FIT) ** dut.MIRROR_EXPONENT
                        * dut.R_SENSE : 0.0;
  endfunction

  // We hold the core at its fitted value and move vref instead, so that each row is the transfer at one core
  // current. Moving the core to reach each code would give a calibrated 10 uA on every row.
  initial begin : sweep
    integer file;
    int  wake_edge;
    real previous, crossing;

    file = $fopen("trim_transfer.txt", "w");
    $fdisplay(file, "code iout_a");
    previous = -1.0;

    for (int k = 0; k < 256; k++) begin
      // Power down
      wake = 1'b0;
      vdd  = 0.0;
      repeat (3) @(posedge clk);

      // Threshold halfway between the settled sense voltages of k and k + 1
      vref = 0.5 * (settled_sense(dut.i_core_set, k) + settled_sense(dut.i_core_set, k + 1)) - dut.offset;

      ramp_and_wake(crossing);
      wake_edge = edges;

      // Done, then two cycles for the output to settle
      while (!done && edges - wake_edge < DONE_EDGE + 5) @(posedge clk);
      if (!done) begin
        failures++;
        $display("FAIL code %0d: done not seen within %0d edges", k, DONE_EDGE + 5);
        continue;
      end
      repeat (2) @(posedge clk);
      #1;

      if (code !== 8'(k)) begin
        failures++;
        $display("FAIL code %0d: search ended on %0d", k, code);
      end
      if (iout <= previous) begin
        failures++;
        $display("FAIL code %0d: iout %.4e A not above %.4e A of the code below", k, iout, previous);
      end
      previous = iout;
      $fdisplay(file, "%0d %.6e", code, iout);
    end

    $fclose(file);
    $display("256 wakes in %0d clock cycles", edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
