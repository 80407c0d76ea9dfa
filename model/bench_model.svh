// Model instance, clock and supply ramp shared by the model testbenches. The including module gives VDD,
// RAMP_NS, WAIT_CYCLES, PERIOD_NS, CROSSING_NS and CLOCK_DELAY_NS.

  real  vdd = 0.0;
  real  vref = 0.6;
  real  rsense, iout;
  logic clk = 1'b0;
  logic wake = 1'b0;
  logic range = 1'b0;
  logic done;
  logic [7:0] code;

  maiden_bias_model #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
      .vdd(vdd), .clk(clk), .wake(wake), .range(range), .vref(vref),
      .rsense(rsense), .iout(iout), .done(done), .code(code)
  );

  // Rising clock edge after wake on which done rises: 2 synchroniser edges, the edge at which the SAR leaves
  // reset and loads 128 (it still sees wake_sync low on the second), WAIT_CYCLES + 1 for the first trial, 2 x 6
  // for bits 6..1 and 1 for bit 0. That is edge 27 at the default wait of 10, and edge 17 with no wait.
  localparam int DONE_EDGE = 2 + 1 + (WAIT_CYCLES + 1) + 2 * 6 + 1;

  // Clock, its rising edges 5 ns before the crossing of a ramp that starts on a whole period
  initial begin
    #(CLOCK_DELAY_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2.0);
      clk = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // Ramp so that the crossing comes 5 ns after a rising edge, and wake at the crossing
  task automatic ramp_and_wake(output real crossing);
    @(posedge clk);
    #(PERIOD_NS - (CROSSING_NS - 5.0));
    fork
      for (int step = 1; step <= RAMP_NS; step++) begin
        #1;
        vdd = VDD * step / RAMP_NS;
      end
      begin
        #(CROSSING_NS);
        wake = 1'b1;
        crossing = $realtime;
      end
    join
  endtask
