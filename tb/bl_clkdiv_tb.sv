// Self-checking testbench of bl_clkdiv against its reference model, under a seeded pattern of enables.
`timescale 1ps / 1ps

module bl_clkdiv_tb;

  localparam longint PERIOD = 250_000;     // 4 MHz clk_ref
  localparam longint HALF = PERIOD / 2;
  localparam longint SETTLE = 5_000;
  localparam longint MIN_LOW = 10_000;
  localparam int EPISODES = 400;
  localparam int SEED = 1729;

  logic clk_ref = 1'b0;
  logic en = 1'bx;
  logic clk_div;
  logic expected;
  int checks, failures, unknown;
  int seed = SEED;

  bl_clkdiv dut (.clk_ref, .en, .clk_div);
  bl_clkdiv_model model (.clk_ref, .en, .clk_div(expected));

  // CLOCK AND CHECKS
  // Each edge first compares the output that the previous edge left.
  initial forever begin
    #HALF;
    checks++;
    if ($isunknown(clk_div)) unknown++;
    if (clk_div !== expected) begin
      failures++;
      if (failures <= 10) $display("mismatch at %0d ps: clk_div %b, model %b", $time, clk_div, expected);
    end
    clk_ref = ~clk_ref;
  end

  // EDGE ARITHMETIC
  function automatic longint next_rise(longint after);
    return HALF + PERIOD * ((after - HALF) / PERIOD + 1);
  endfunction

  function automatic longint next_edge(longint from);
    return HALF * ((from + HALF - 1) / HALF);
  endfunction

  // A release is never placed on an edge, where the functional models race.
  function automatic longint clear_release(longint at);
    return at % HALF == 0 ? at + 1 : at;
  endfunction

  // A fall that lands just ahead of an edge is moved to just after it, so that the unit delays of the gate
  // netlist have settled before the next check.
  function automatic longint clear_fall(longint at);
    longint edge_time = next_edge(at);
    return edge_time - at < SETTLE ? edge_time + 1 : at;
  endfunction

  // STIMULUS
  function automatic longint release_offset();
    case ($dist_uniform(seed, 0, 7))
      0: return -1;
      1: return 1;
      2: return -100;
      3: return 100;
      4: return -1_000;
      5: return 1_000;
      default: return $dist_uniform(seed, -(HALF - 1), HALF - 1);
    endcase
  endfunction

  function automatic longint high_time();
    case ($dist_uniform(seed, 0, 3))
      0: return $dist_uniform(seed, 1, 2_000);
      1: return PERIOD * $dist_uniform(seed, 1, 4) + $dist_uniform(seed, -1_000, 1_000);
      default: return PERIOD * $dist_uniform(seed, 5, 40) + $dist_uniform(seed, 0, PERIOD - 1);
    endcase
  endfunction

  task automatic wait_until(longint at);
    #(at - $time);
  endtask

  initial begin
    longint release_time, fall_time;

    #1_000 en = 1'b0;
    for (int episode = 0; episode < EPISODES; episode++) begin
      release_time = next_rise($time + MIN_LOW + HALF) + PERIOD * $dist_uniform(seed, 0, 3);
      release_time = clear_release(release_time + release_offset());
      wait_until(release_time);
      en = 1'b1;

      fall_time = clear_fall(release_time + high_time());
      wait_until(fall_time);
      en = 1'b0;
    end

    wait_until(next_rise($time) + 4 * PERIOD);
    $display("RESULT checks=%0d failures=%0d unknown=%0d", checks, failures, unknown);
    $finish;
  end

endmodule
