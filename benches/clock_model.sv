// Behavioural DCO and dividers
`timescale 1fs/1fs
module clock_model (input [16:0] din, output [0:0] dout);
  // The loop bench writes the fitted table for its corner
  `include "clock_table.svh"

  // d_cosim hands over a port MSB first, so node k of the list is bits[k]
  wire [16:0] bits = {<<{din}};
  wire [8:0] fine = bits[8:0];
  wire [5:0] bank = bits[14:9];
  wire align = bits[15];
  wire reference = bits[16];

  real frequency = PRESET_FREQUENCY;
  real cycles = 0.0;
  real next_edge = 0.0;
  real last_s = 0.0;
  real held_s = 0.0;
  logic out = 1'b0;
  logic holding = 1'b0;
  logic armed = 1'b0;
  logic align_seen = 1'b0;
  assign dout[0] = out;

  function automatic real tuned(input logic [5:0] b, input logic [8:0] f);
    return FREQUENCY_LOW[b] + (FREQUENCY_HIGH[b] - FREQUENCY_LOW[b]) * f / 511.0;
  endfunction

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // Count DCO cycles up to now at the present frequency
  task automatic advance();
    cycles = cycles + (now_s() - last_s) * frequency;
    last_s = now_s();
  endtask

  // Restart on the next 2.4 GHz edge and the retiming flops
  task automatic restart();
    advance();
    next_edge = 2.0 * $ceil(cycles / 2.0) + 2.0 * RETIME_CYCLES;
    holding = 1'b0;
    armed = 1'b0;
  endtask

  // Track the codes
  always @(bank or fine) begin
    advance();
    frequency = tuned(bank, fine);
  end

  // Arm a restart only on align rising from a low that was seen, because with the build's --x-initial-edge
  // a time-zero edge armed one in a tt settling run and put clk_div 0.74 ns late after its first cycle
  always @(align) begin
    if (align && !align_seen) armed = 1'b1;
    align_seen = align;
  end

  always @(posedge reference) begin
    if (holding) restart();
  end

  // Divide by 32, holding low while a restart is armed
  initial begin
    real remaining_s;
    next_edge = FIRST_EDGE_S * PRESET_FREQUENCY;
    forever begin
      if (holding) begin
        #(50e3);
        if (now_s() - held_s > TIMEOUT_S) restart();
      end else begin
        remaining_s = (next_edge - cycles) / frequency;
        if (remaining_s > 500e-12) begin
          // Wake often enough that a code change lands before the edge is timed
          #(500e3);
          advance();
        end else begin
          // A wait under one time step would be a zero delay
          if (remaining_s >= 1e-15) #(remaining_s * 1e15);
          advance();
          next_edge = next_edge + 16.0;
          out = ~out;
          if (!out && armed) begin
            holding = 1'b1;
            held_s = now_s();
          end
        end
      end
    end
  end
endmodule
