// Reset test of bl_clkdiv: unknown at power-up, and known on every sample from the asynchronous reset on.
`timescale 1ps / 1ps

module bl_clkdiv_reset_tb;

  localparam longint PERIOD = 250_000;     // 4 MHz clk_ref
  localparam longint HALF = PERIOD / 2;
  localparam longint SETTLE = 5_000;
  localparam longint SAMPLE = 1_000;

  logic clk_ref = 1'b0;
  logic phase = 1'b0;
  logic en = 1'bx;
  logic clk_div;
  bit clock_on = 1'b1;
  bit sampling = 1'b0;
  longint fall_time;
  int checks, failures, unknown;
  int rises;

  bl_clkdiv dut (.clk_ref, .en, .clk_div);

  // CLOCK
  // A stopped clock is held low and comes back on the same grid of edges.
  initial forever begin
    #HALF;
    phase = ~phase;
    clk_ref = phase & clock_on;
  end

  // SAMPLES
  // Once the first reset has settled, every sample must be 0 or 1, and 0 while en has been low for SETTLE.
  initial begin
    wait (sampling);
    forever begin
      checks++;
      if ($isunknown(clk_div)) begin
        unknown++;
        if (unknown <= 10) $display("unknown clk_div at %0d ps: %b", $time, clk_div);
      end else if (en === 1'b0 && $time - fall_time >= SETTLE && clk_div !== 1'b0) begin
        failures++;
        if (failures <= 10) $display("clk_div high in reset at %0d ps", $time);
      end
      #SAMPLE;
    end
  end

  always @(posedge clk_div) rises++;

  task automatic run_check(string what);
    checks++;
    if (rises < 2) begin
      failures++;
      $display("clk_div does not run after the %s", what);
    end
  endtask

  // SEQUENCE
  initial begin
    // power-up: en unknown, clock running
    #(4 * PERIOD + 10_000);
    checks++;
    if (!$isunknown(clk_div)) begin
      failures++;
      $display("clk_div is %b before any reset, so the test cannot show the reset", clk_div);
    end

    // asynchronous reset with the clock stopped
    clock_on = 1'b0;
    #(PERIOD / 3);
    en = 1'b0;
    fall_time = $time;
    #SETTLE sampling = 1'b1;
    #(PERIOD - SETTLE);
    clock_on = 1'b1;
    #(4 * PERIOD);

    // release between edges
    #(PERIOD / 3);
    en = 1'b1;
    rises = 0;
    #(6 * PERIOD);
    run_check("first release");

    // reset mid-cycle with the clock running, then release 1 ps ahead of a rising edge
    #(PERIOD / 5);
    en = 1'b0;
    fall_time = $time;
    #(3 * PERIOD);
    #(HALF + PERIOD - $time % PERIOD - 1);
    en = 1'b1;
    rises = 0;
    #(6 * PERIOD);
    run_check("release ahead of an edge");

    $display("RESULT checks=%0d failures=%0d unknown=%0d", checks, failures, unknown);
    $finish;
  end

endmodule
