// Trim search of Maiden-bias. Each wake runs one binary search over the 8-bit trim code against the
// comparator, which reads 1 when the trial current is too high. We load code 128 when the synchronised wake
// rises and hold it for a settle wait, then try each lower bit in turn and clear the trial bit on a 1.
// Every trial below the first but the last gets two clock cycles, because the sense node needs them to
// settle after a step.
// wake low clears everything at once, so a wake that falls during the search returns the code to 0.
// range is sampled with the load of 128 and holds until the next wake. In the high range lna_join connects the
// output's nine extra groups to the copy's gate for the settle wait, parks them through the search and
// connects them again with done, when lna_on switches them to the output.

`timescale 1ns / 1ps

module mb_sar #(
    parameter int unsigned WAIT_CYCLES = 5,
    parameter logic [7:0]  LONG_TRIALS = 8'b0111_1110
) (
    input  logic       clk,
    input  logic       wake,
    input  logic       cmp,
    input  logic       range,
    output logic [7:0] code,
    output logic       done,
    output logic       cmp_en,
    output logic       range_q,
    output logic       lna_join,
    output logic       lna_on
);

  localparam int unsigned HOLD_WIDTH = $clog2((WAIT_CYCLES + 1 > 2 ? WAIT_CYCLES + 1 : 2) + 1);

  // Reset synchroniser: asserted with wake, released on the second edge after it
  logic wake_meta, wake_sync;

  always_ff @(posedge clk or negedge wake) begin
    if (!wake) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake_sync <= wake_meta;
    end
  end

  // Search state
  logic                  running;
  logic [2:0]            bit_index;
  logic [HOLD_WIDTH-1:0] hold;

  function automatic logic [HOLD_WIDTH-1:0] trial_cycles(input logic [2:0] index);
    return LONG_TRIALS[index] ? HOLD_WIDTH'(2) : HOLD_WIDTH'(1);
  endfunction

  always_ff @(posedge clk or negedge wake_sync) begin
    if (!wake_sync) begin
      code      <= 8'd0;
      done      <= 1'b0;
      cmp_en    <= 1'b0;
      running   <= 1'b0;
      bit_index <= 3'd7;
      hold      <= '0;
      range_q   <= 1'b0;
      lna_join  <= 1'b0;
      lna_on    <= 1'b0;
    end else if (!running && !done) begin
      // The first trial doubles as the core settle wait
      code      <= 8'b1000_0000;
      cmp_en    <= 1'b1;
      running   <= 1'b1;
      bit_index <= 3'd7;
      hold      <= HOLD_WIDTH'(WAIT_CYCLES + 1);
      range_q   <= range;
      lna_join  <= range;
    end else if (running) begin
      if (hold > HOLD_WIDTH'(1)) begin
        hold <= hold - HOLD_WIDTH'(1);
      end else begin
        // Apply the decision taken on the last falling edge, then set the next trial bit
        if (bit_index == 3'd0) begin
          code[0] <= code[0] & ~cmp;
          done    <= 1'b1;
          cmp_en  <= 1'b0;
          running <= 1'b0;
          lna_join <= range_q;
          lna_on   <= range_q;
        end else begin
          code[bit_index]        <= code[bit_index] & ~cmp;
          code[bit_index - 3'd1] <= 1'b1;
          bit_index              <= bit_index - 3'd1;
          hold                   <= trial_cycles(bit_index - 3'd1);
          lna_join               <= 1'b0;
        end
      end
    end
  end

endmodule
