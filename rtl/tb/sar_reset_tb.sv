// Reset test of mb_sar: every output must be known once wake has been low, with or without a clock, and
// must stay known through the search that follows. Prints unknown_outputs, the output bits seen unknown.

`timescale 1ns / 1ps

module sar_reset_tb;

  logic       clk;
  logic       wake;
  logic       cmp;
  logic       range;
  logic [7:0] code;
  logic       done;
  logic       cmp_en;
  logic       range_q;
  logic       lna_join;
  logic       lna_on;

  mb_sar dut (.clk(clk), .wake(wake), .cmp(cmp), .range(range), .code(code), .done(done), .cmp_en(cmp_en),
              .range_q(range_q), .lna_join(lna_join), .lna_on(lna_on));

  // A second copy whose wake is low from the start, so that only clock edges can clear it
  logic       held_wake = 1'b0;
  logic [7:0] held_code;
  logic       held_done;
  logic       held_cmp_en;
  logic       held_range_q;
  logic       held_lna_join;
  logic       held_lna_on;

  mb_sar held (.clk(clk), .wake(held_wake), .cmp(cmp), .range(range), .code(held_code), .done(held_done),
               .cmp_en(held_cmp_en), .range_q(held_range_q), .lna_join(held_lna_join), .lna_on(held_lna_on));

  logic [12:0] unknown = '0;
  logic [12:0] held_unknown = '0;
  int          checks = 0;

  // Marks in seen every bit of outputs ({cmp_en, done, code[7:0], range_q, lna_join, lna_on}) that is not 0 or 1
  task automatic mark(input logic [12:0] outputs, inout logic [12:0] seen, input string copy, input string when);
    checks++;
    for (int bit_index = 0; bit_index < 13; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!seen[bit_index])
          $display("unknown: output bit %0d (cmp_en, done, code[7:0], range_q, lna_join, lna_on) of %s %s", bit_index,
                   copy, when);
        seen[bit_index] = 1'b1;
      end
    end
  endtask

  task automatic check(input string when);
    mark({cmp_en, done, code, range_q, lna_join, lna_on}, unknown, "the copy under test", when);
  endtask

  task automatic check_held(input string when);
    mark({held_cmp_en, held_done, held_code, held_range_q, held_lna_join, held_lna_on}, held_unknown,
         "the copy held in reset", when);
  endtask

  task automatic cycle();
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  endtask

  initial begin
    // Power-up: every input unknown, then wake pulled low with the clock stopped
    clk  = 1'bx;
    wake = 1'bx;
    cmp  = 1'bx;
    range = 1'bx;
    #100 clk = 1'b0;
    cmp  = 1'b0;
    #100 wake = 1'b0;
    #10 check("after wake fell, with no clock edge");

    // Clock running, wake still low
    repeat (4) cycle();
    check("after four clock cycles with wake low");
    check_held("after four clock cycles");

    // A search in the high range, the comparator answering every other decision high
    range = 1'b1;
    wake = 1'b1;
    repeat (40) begin
      cycle();
      check("during the search after reset");
      cmp = ~cmp;
    end
    if (done !== 1'b1) $display("note: done is not high after 40 cycles");

    // Wake low again
    wake = 1'b0;
    #10 check("after wake fell at the end of the search");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown) + $countones(held_unknown));
    $finish;
  end

endmodule
