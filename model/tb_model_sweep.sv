// ==============================================================================
// tb_model_sweep.sv         Model codes over a fine sweep of the ratio
// ==============================================================================

`timescale 1ns / 1ps

module tb_model_sweep;

  localparam real PERIOD = 250.0;

  logic       clk   = 1'b0;
  logic       en    = 1'b0;
  logic       start = 1'b0;
  logic [2:0] addr  = 3'd7;
  logic [7:0] code;
  logic       valid;
  logic       rdy;

  real low;
  real high;
  real ratio;
  int  points;

  lofkel_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The ratio is set on cell 7 between conversions, while START is low
  initial begin
    if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)
        || !$value$plusargs("points=%d", points) || points < 2)
      $fatal(1, "tb_model_sweep: +low, +high and +points (at least 2) are needed");
    #1000 en = 1'b1;
    for (int point = 0; point < points; point++) begin
      ratio = low + (high - low) * point / (points - 1);
      model.r_cell[7] = ratio * model.r_ref;
      start = 1'b1;
      @(negedge valid);
      @(posedge valid);
      start = 1'b0;
      $display("ratio %.9f code %0d", ratio, code);
      repeat (4) @(posedge clk);
    end
    $finish;
  end

endmodule
