// Timed real-number model of the sram32x4 macro: read timing, read errors and energy.
`timescale 1ns/1ps

module sram32x4 (
  input  wire       CLK,
  input  wire       CE,
  input  wire       WE,
  input  wire [4:0] A,
  input  wire [3:0] D,
  input  wire [2:0] TRIM,
  output reg  [3:0] Q
);

  localparam int CODES = 8;
  localparam int BITS = 4;

  // PARAMETERS FROM THE BLOCK SIMULATIONS
  real clk_start_ns;                // CLK falling to START
  real start_sae_ns [CODES];        // START to SAE rising, by code
  real split_mv [CODES];            // data-line split at SAE, signed toward the stored data
  real sae_q_ns [CODES];            // SAE rising to Q valid, by code
  real offset_mean_mv;              // optional, zero if absent
  real offset_sigma_mv;
  real read_pj, write_pj, idle_pj;  // supply energy of one cycle, less leakage
  real leak_ua;
  real vdd;

  // STATE
  real offset_mv [BITS];            // one draw per sense amplifier
  logic [3:0] memory [32];
  real access_ns;                   // last read, CLK falling to Q valid
  real read_split_mv;               // last read's split at SAE
  real energy_pj;
  int reads, writes, idles;
  int wrong_bits;                   // bits read against their stored value

  // PARAMETER FILE
  task automatic load(input string path);
    int fd, count, code;
    string name, rest;
    bit [9:0] seen;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    seen = '0;
    offset_mean_mv = 0.0;
    while ($fscanf(fd, "%s", name) == 1) begin
      count = 1;
      if (name.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
      end else if (name == "clk_start_ns") begin
        count = $fscanf(fd, "%f", clk_start_ns);
        seen[0] = 1;
      end else if (name == "start_sae_ns") begin
        for (code = 0; code < CODES; code++) count &= $fscanf(fd, "%f", start_sae_ns[code]);
        seen[1] = 1;
      end else if (name == "split_mv") begin
        for (code = 0; code < CODES; code++) count &= $fscanf(fd, "%f", split_mv[code]);
        seen[2] = 1;
      end else if (name == "sae_q_ns") begin
        for (code = 0; code < CODES; code++) count &= $fscanf(fd, "%f", sae_q_ns[code]);
        seen[3] = 1;
      end else if (name == "offset_mean_mv") begin
        count = $fscanf(fd, "%f", offset_mean_mv);
      end else if (name == "offset_sigma_mv") begin
        count = $fscanf(fd, "%f", offset_sigma_mv);
        seen[4] = 1;
      end else if (name == "read_pj") begin
        count = $fscanf(fd, "%f", read_pj);
        seen[5] = 1;
      end else if (name == "write_pj") begin
        count = $fscanf(fd, "%f", write_pj);
        seen[6] = 1;
      end else if (name == "idle_pj") begin
        count = $fscanf(fd, "%f", idle_pj);
        seen[7] = 1;
      end else if (name == "leak_ua") begin
        count = $fscanf(fd, "%f", leak_ua);
        seen[8] = 1;
      end else if (name == "vdd") begin
        count = $fscanf(fd, "%f", vdd);
        seen[9] = 1;
      end else begin
        $fatal(1, "model parameters: unknown name %s in %s", name, path);
      end
      if (count != 1) $fatal(1, "model parameters: %s is short of values in %s", name, path);
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "model parameters: %s lacks entries (%b)", path, seen);
  endtask

  // OFFSET DRAW
  // Offsets are drawn in microvolts because $dist_normal returns integers.
  task automatic draw_offsets(input int seed);
    int state, bit_index, microvolts;
    real value;
    state = seed;
    for (bit_index = 0; bit_index < BITS; bit_index++) begin
      microvolts = $dist_normal(state, 0, $rtoi(offset_sigma_mv * 1000.0));
      offset_mv[bit_index] = offset_mean_mv + microvolts / 1000.0;
    end
    if ($value$plusargs("offset0_mv=%f", value)) offset_mv[0] = value;
    if ($value$plusargs("offset1_mv=%f", value)) offset_mv[1] = value;
    if ($value$plusargs("offset2_mv=%f", value)) offset_mv[2] = value;
    if ($value$plusargs("offset3_mv=%f", value)) offset_mv[3] = value;
  endtask

  initial begin
    string path;
    int seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    load(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    draw_offsets(seed);
    Q = 'x;
    access_ns = 0.0;
    read_split_mv = 0.0;
    energy_pj = 0.0;
    reads = 0;
    writes = 0;
    idles = 0;
    wrong_bits = 0;
  end

  // SENSE DECISION
  // The offset is the DL - DLB difference at which an amplifier flips, as the offset bench
  // measures it, and a stored 1 drives DL above DLB. A bit reads right only when the split
  // beats the offset in the data's direction.
  function automatic logic [3:0] sense(input logic [3:0] stored, input real split);
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      if (stored[bit_index] === 1'b1)
        sense[bit_index] = (split > offset_mv[bit_index]) ? 1'b1 : 1'b0;
      else if (stored[bit_index] === 1'b0)
        sense[bit_index] = (split > -offset_mv[bit_index]) ? 1'b0 : 1'b1;
      else
        sense[bit_index] = 1'bx;
    end
  endfunction

  // ACCESS IN THE LOW HALF
  always @(negedge CLK) begin
    logic [3:0] value;
    int code;
    if (CE === 1'b1 && WE === 1'b1) begin
      memory[A] = D;
      energy_pj += write_pj;
      writes++;
    end else if (CE === 1'b1 && WE === 1'b0) begin
      code = TRIM;
      value = sense(memory[A], split_mv[code]);
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (value[bit_index] !== memory[A][bit_index]) wrong_bits++;
      access_ns = clk_start_ns + start_sae_ns[code] + sae_q_ns[code];
      read_split_mv = split_mv[code];
      Q <= #(access_ns * 1ns) value;
      energy_pj += read_pj;
      reads++;
    end else begin
      energy_pj += idle_pj;
      idles++;
    end
  end

  // Average supply power since time zero, leakage included
  function automatic real power_uw();
    real elapsed_ns;
    elapsed_ns = $realtime / 1ns;
    if (elapsed_ns <= 0.0) return 0.0;
    return 1e3 * energy_pj / elapsed_ns + leak_ua * vdd;
  endfunction

endmodule
