`timescale 1ns/1ps

module trim_search_reset_tb;

  localparam int CYCLES = 6;

  logic clk = 1'b0;
  logic rst_n;                          // unknown until power-up
  logic start = 1'b0;
  logic [3:0] mem_q = 4'b0000;
  logic mem_ce, mem_we;
  logic [4:0] mem_addr;
  logic [3:0] mem_d;
  logic [2:0] mem_trim;
  logic busy, done, guard_short, failure;
  logic [2:0] code, first_code;

  always #5 clk = ~clk;

  trim_search search (.*);

  int unknown = 0;
  int samples = 0;

  // UNKNOWN OUTPUTS
  // Each output port with an x or z bit counts once at every sample.
  task automatic sample(input string when);
    logic [10:0] flags;

    flags = {$isunknown(mem_ce), $isunknown(mem_we), $isunknown(mem_addr), $isunknown(mem_d),
             $isunknown(mem_trim), $isunknown(busy), $isunknown(done), $isunknown(code),
             $isunknown(first_code), $isunknown(guard_short), $isunknown(failure)};
    samples++;
    if (flags != 0) begin
      unknown += $countones(flags);
      $display("UNKNOWN %s at %0t: ce=%b we=%b addr=%b d=%b trim=%b", when, $time, mem_ce, mem_we, mem_addr,
               mem_d, mem_trim);
      $display("  busy=%b done=%b code=%b first=%b guard=%b failure=%b", busy, done, code, first_code,
               guard_short, failure);
    end
  endtask

  initial begin
    // RESET FROM POWER-UP, BEFORE ANY CLOCK EDGE
    #0.2 rst_n = 1'b0;
    #0.8 sample("power-up reset");
    repeat (CYCLES) @(negedge clk) sample("reset held");

    // IDLE AFTER RELEASE
    rst_n = 1'b1;
    repeat (CYCLES) @(negedge clk) sample("idle after reset");

    // RESET IN THE MIDDLE OF A SEARCH
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (40) @(negedge clk) mem_q = ~mem_q;
    #2 rst_n = 1'b0;
    #1 sample("reset during a search");
    mem_q = 4'b0000;
    repeat (CYCLES) @(negedge clk) sample("reset held after a search");
    rst_n = 1'b1;
    repeat (CYCLES) @(negedge clk) sample("idle after the second reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
