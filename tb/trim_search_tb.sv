`timescale 1ns/1ps

module trim_search_tb;

  // PORTS OF trim_search
  // | Port            | Dir | Function                                                           |
  // |-----------------|-----|--------------------------------------------------------------------|
  // | clk             | in  | the macro's CLK, 100 MHz                                           |
  // | rst_n           | in  | active-low asynchronous reset, released in step with clk           |
  // | start           | in  | one-cycle pulse that starts a search, ignored while busy           |
  // | mem_ce, mem_we  | out | macro CE and WE, from rising-edge flops                            |
  // | mem_addr, mem_d | out | macro A and D, from rising-edge flops                              |
  // | mem_trim        | out | macro TRIM, changes on rising edges only, holds the code when done |
  // | mem_q           | in  | macro Q, sampled on the rising edge after the read                 |
  // | busy            | out | high from the edge after start until done                          |
  // | done            | out | high from the end of a search until the next start                 |
  // | code            | out | first error-free code plus two, at most 7; 7 on failure            |
  // | first_code      | out | first error-free code; 7 on failure                                |
  // | guard_short     | out | first error-free code above 5                                      |
  // | failure         | out | no code reads without error                                        |
  // Nothing starts after reset until start is pulsed.

  localparam int SEARCH_CYCLES = 8 * 130 + 8;
  localparam int RUNS = 2;                    // the second run checks the restart

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mem_ce, mem_we;
  logic [4:0] mem_addr;
  logic [3:0] mem_d, mem_q;
  logic [2:0] mem_trim;
  logic busy, done, guard_short, failure;
  logic [2:0] code, first_code;

  always #5 clk = ~clk;

  trim_search search (.*);

  sram32x4 macro (.CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_addr), .D(mem_d), .TRIM(mem_trim), .Q(mem_q));

  int failed = 0;

  task automatic fail(input string what);
    failed++;
    $display("FAIL %s", what);
  endtask

  function automatic logic [3:0] checkerboard(input logic [4:0] word);
    return {4{word[1] ^ word[0]}};
  endfunction

  // TRIM CHANGES WHILE CLK IS HIGH ONLY
  always @(mem_trim)
    if (rst_n && clk !== 1'b1) fail($sformatf("TRIM changed to %0d with CLK low at %0t", mem_trim, $time));

  // ACCESS SEQUENCE AT EACH CODE
  // Sampled where the macro latches, on the falling edge.
  int writes[8], reads[8];
  logic [7:0] tried;

  always @(negedge clk) if (rst_n && mem_ce === 1'b1) begin
    tried[mem_trim] = 1'b1;
    if (mem_we) begin
      if (mem_addr != writes[mem_trim] % 32
          || mem_d != (checkerboard(mem_addr) ^ {4{writes[mem_trim] >= 32}}))
        fail($sformatf("write %0d at code %0d: A=%0d D=%b", writes[mem_trim], mem_trim, mem_addr, mem_d));
      writes[mem_trim]++;
    end else begin
      if (mem_addr != reads[mem_trim] % 32)
        fail($sformatf("read %0d at code %0d: A=%0d", reads[mem_trim], mem_trim, mem_addr));
      reads[mem_trim]++;
    end
  end

  // ONE SEARCH
  task automatic search_once(input int run, input int first_min, input int first_max,
                             input int code_min, input int code_max,
                             input int expect_guard, input int expect_failure);
    int cycles, last;

    foreach (writes[i]) begin
      writes[i] = 0;
      reads[i] = 0;
    end
    tried = '0;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0) fail($sformatf("run %0d: busy=%b done=%b after start", run, busy, done));

    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (done !== 1'b1 && busy !== 1'b1) fail($sformatf("run %0d: busy low before done", run));
    end
    if (done !== 1'b1) begin
      fail($sformatf("run %0d: no done within %0d cycles", run, SEARCH_CYCLES));
      return;
    end

    $display("run %0d: first_code=%0d code=%0d guard_short=%b failure=%b cycles=%0d",
             run, first_code, code, guard_short, failure, cycles);

    // RESULT
    if (busy !== 1'b0) fail($sformatf("run %0d: busy with done", run));
    if (failure !== 1'(expect_failure)) fail($sformatf("run %0d: failure=%b", run, failure));
    if (guard_short !== 1'(expect_guard)) fail($sformatf("run %0d: guard_short=%b", run, guard_short));
    if ($isunknown(first_code) || first_code < first_min || first_code > first_max)
      fail($sformatf("run %0d: first_code %0d outside %0d to %0d", run, first_code, first_min, first_max));
    if ($isunknown(code) || code < code_min || code > code_max)
      fail($sformatf("run %0d: code %0d outside %0d to %0d", run, code, code_min, code_max));
    if (!expect_failure && code !== ((first_code > 5) ? 3'd7 : first_code + 3'd2))
      fail($sformatf("run %0d: code %0d for first code %0d", run, code, first_code));
    if (mem_trim !== code) fail($sformatf("run %0d: TRIM %0d left beside code %0d", run, mem_trim, code));

    // EVERY CODE UP TO THE ANSWER WAS RUN IN FULL
    last = expect_failure ? 7 : first_code;
    for (int c = 0; c < 8; c++) begin
      if (c <= last && (writes[c] != 64 || reads[c] != 64))
        fail($sformatf("run %0d: code %0d had %0d writes and %0d reads", run, c, writes[c], reads[c]));
      if (c > last && tried[c]) fail($sformatf("run %0d: code %0d tried past the answer", run, c));
    end

    // RESULT HOLDS WHILE IDLE
    repeat (3) @(negedge clk);
    if (done !== 1'b1 || busy !== 1'b0 || mem_ce !== 1'b0) fail($sformatf("run %0d: result not held", run));
  endtask

  int first_min, first_max, code_min, code_max, expect_guard, expect_failure;

  initial begin
    if (!$value$plusargs("first_min=%d", first_min) || !$value$plusargs("first_max=%d", first_max)
        || !$value$plusargs("code_min=%d", code_min) || !$value$plusargs("code_max=%d", code_max)
        || !$value$plusargs("guard_short=%d", expect_guard) || !$value$plusargs("failure=%d", expect_failure))
      $fatal(1, "expected results missing from the plusargs");

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    for (int run = 1; run <= RUNS; run++)
      search_once(run, first_min, first_max, code_min, code_max, expect_guard, expect_failure);

    $display("failed_checks = %0d", failed);
    $finish;
  end

endmodule
