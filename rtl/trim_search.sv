// Trim search: the first error-free sense timing code plus two guard codes.

`timescale 1ns/1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    output logic       mem_ce,
    output logic       mem_we,
    output logic [4:0] mem_addr,
    output logic [3:0] mem_d,
    output logic [2:0] mem_trim,
    input  logic [3:0] mem_q,

    output logic       busy,
    output logic       done,
    output logic [2:0] code,
    output logic [2:0] first_code,
    output logic       guard_short,
    output logic       failure
);

  localparam logic [2:0] GUARD_CODES = 3'd2;
  localparam logic [2:0] LAST_CODE = 3'd7;

  // PHASES
  // Phase 0 writes the checkerboard, 1 reads it, 2 writes the inverse, 3 reads it.
  logic [2:0] trial;                     // code under test
  logic [1:0] phase;
  logic [4:0] word;
  logic [1:0] drain;                     // cycles left after the last read
  logic       check;                     // a read was issued on the last edge
  logic [3:0] expected;
  logic       sampled;                   // Q of that read was captured on this edge
  logic [3:0] sample;
  logic [3:0] sample_expected;
  logic       errors;

  // CHECKERBOARD
  logic       stripe;
  logic [3:0] pattern;

  assign stripe = word[1] ^ word[0];
  assign pattern = {4{stripe ^ phase[1]}};

  // READ COMPARE
  // Q of a read is valid at the next rising edge but may arrive late in the cycle, so it is
  // captured there with nothing in front of the flop and compared one cycle later.
  logic mismatch;
  logic failing;
  logic [3:0] chosen;

  assign mismatch = sampled && (sample != sample_expected);
  assign failing = errors || mismatch;
  assign chosen = {1'b0, trial} + {1'b0, GUARD_CODES};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      code <= 3'd0;
      first_code <= 3'd0;
      guard_short <= 1'b0;
      failure <= 1'b0;
      mem_ce <= 1'b0;
      mem_we <= 1'b0;
      mem_addr <= 5'd0;
      mem_d <= 4'd0;
      mem_trim <= 3'd0;
      trial <= 3'd0;
      phase <= 2'd0;
      word <= 5'd0;
      drain <= 2'd0;
      check <= 1'b0;
      expected <= 4'd0;
      sampled <= 1'b0;
      sample <= 4'd0;
      sample_expected <= 4'd0;
      errors <= 1'b0;
    end else begin
      mem_ce <= 1'b0;
      mem_we <= 1'b0;
      check <= 1'b0;
      sampled <= check;
      sample <= mem_q;
      sample_expected <= expected;

      if (!busy) begin
        if (start) begin
          busy <= 1'b1;
          done <= 1'b0;
          code <= 3'd0;
          first_code <= 3'd0;
          guard_short <= 1'b0;
          failure <= 1'b0;
          mem_trim <= 3'd0;
          trial <= 3'd0;
          phase <= 2'd0;
          word <= 5'd0;
          drain <= 2'd0;
          errors <= 1'b0;
        end

      // LAST READ IN FLIGHT
      end else if (drain == 2'd2) begin
        drain <= 2'd1;
        errors <= failing;

      // VERDICT ON THE CODE
      end else if (drain == 2'd1) begin
        drain <= 2'd0;
        errors <= 1'b0;
        if (!failing) begin
          busy <= 1'b0;
          done <= 1'b1;
          first_code <= trial;
          code <= chosen[3] ? LAST_CODE : chosen[2:0];
          mem_trim <= chosen[3] ? LAST_CODE : chosen[2:0];
          guard_short <= trial > 3'd5;
        end else if (trial == LAST_CODE) begin
          busy <= 1'b0;
          done <= 1'b1;
          failure <= 1'b1;
          first_code <= LAST_CODE;
          code <= LAST_CODE;
        end else begin
          trial <= trial + 3'd1;
          mem_trim <= trial + 3'd1;
        end

      // WRITE OR READ ONE WORD
      end else begin
        mem_ce <= 1'b1;
        mem_we <= !phase[0];
        mem_addr <= word;
        mem_d <= pattern;
        check <= phase[0];
        expected <= pattern;
        errors <= failing;
        word <= word + 5'd1;
        if (word == 5'd31) begin
          phase <= phase + 2'd1;
          drain <= (phase == 2'd3) ? 2'd2 : 2'd0;
        end
      end
    end
  end

endmodule
