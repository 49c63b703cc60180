// Trim search on the macro model: the chosen code, its flags, and the model's figures there.
`timescale 1ns/1ps

module search_top;

  localparam real PERIOD_NS = 10.0;
  localparam int SEARCH_CYCLES = 9000;   // eight codes of 128 cycles each, with margin

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  // SEARCH
  logic search_ce, search_we;
  logic [4:0] search_addr;
  logic [3:0] search_d;
  logic [2:0] search_trim;
  logic busy, done, guard_short, failure;
  logic [2:0] code, first_code;

  // HOST AFTER THE SEARCH
  logic host = 1'b0;
  logic host_ce = 1'b0, host_we = 1'b0;
  logic [4:0] host_addr = '0;
  logic [3:0] host_d = '0;

  wire ce = host ? host_ce : search_ce;
  wire we = host ? host_we : search_we;
  wire [4:0] addr = host ? host_addr : search_addr;
  wire [3:0] d = host ? host_d : search_d;
  wire [2:0] trim = host ? code : search_trim;
  wire [3:0] q;

  trim_search search (
    .clk, .rst_n, .start,
    .mem_ce(search_ce), .mem_we(search_we), .mem_addr(search_addr), .mem_d(search_d),
    .mem_trim(search_trim), .mem_q(q),
    .busy, .done, .code, .first_code, .guard_short, .failure
  );

  sram32x4 macro (.CLK(clk), .CE(ce), .WE(we), .A(addr), .D(d), .TRIM(trim), .Q(q));

  always #(PERIOD_NS / 2) clk = ~clk;

  // One host operation, driven on the rising edge as the search does
  task automatic operate(input logic enable, input logic write, input logic [4:0] address,
                         input logic [3:0] data);
    @(posedge clk);
    host_ce <= enable;
    host_we <= write;
    host_addr <= address;
    host_d <= data;
  endtask

  initial begin
    int cycles;
    real energy_before, time_before, power;

    // RESET AND SEARCH
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "the search did not finish in %0d cycles", SEARCH_CYCLES);

    $display("first_code = %0d", failure ? 8 : first_code);
    $display("chosen_code = %0d", code);
    $display("guard_short = %0d", guard_short);
    $display("failure = %0d", failure);
    $display("guard_split_mv = %.4f", failure ? 0.0 : macro.split_mv[code] - macro.split_mv[first_code]);
    $display("search_cycles = %0d", cycles);

    // ACCESS AND POWER AT THE CHOSEN CODE
    // Read 1, read 0, write 1 and write 0, each changing the word or the output, as on the
    // transistor power bench.
    host <= 1'b1;
    operate(1'b1, 1'b1, 5'd0, 4'b0000);
    operate(1'b1, 1'b1, 5'd1, 4'b1111);
    operate(1'b1, 1'b0, 5'd0, 4'b0000);
    @(posedge clk);
    energy_before = macro.energy_pj;
    time_before = $realtime;
    host_addr <= 5'd1;
    host_d <= 4'b1111;
    @(posedge clk);
    host_addr <= 5'd0;
    @(posedge clk);
    host_we <= 1'b1;
    host_addr <= 5'd2;
    host_d <= 4'b1111;
    @(posedge clk);
    host_d <= 4'b0000;
    @(posedge clk);
    host_ce <= 1'b0;
    power = 1e3 * (macro.energy_pj - energy_before) / (($realtime - time_before) / 1ns) + macro.leak_ua * macro.vdd;
    $display("model_access_ns = %.4f", macro.clk_start_ns + macro.start_sae_ns[code] + macro.sae_q_ns[code]);
    $display("model_read_access_ns = %.4f", macro.access_ns);
    $display("model_power_uw = %.3f", power);
    $finish;
  end

endmodule
