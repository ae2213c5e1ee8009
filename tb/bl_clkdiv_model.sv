// Reference model of the divider: clk_div first rises on the third rising edge of clk_ref after en is released.
module bl_clkdiv_model (
  input  logic clk_ref,
  input  logic en,
  output logic clk_div
);

  int unsigned edges;  // rising edges of clk_ref since the release

  always @(posedge clk_ref or negedge en) begin
    if (!en) edges <= 0;
    else     edges <= edges + 1;
  end

  assign clk_div = edges >= 3 && edges[0];

endmodule
