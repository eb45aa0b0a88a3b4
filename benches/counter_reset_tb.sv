// Reset test of hp_counter: every output must be known while and after reset is asserted.
`timescale 1ps/1ps

module counter_reset_tb;

  logic clk;
  logic div_out;
  logic rst;
  logic [8:0] count;
  logic done;
  int unknown = 0;

  hp_counter dut (.clk(clk), .div_out(div_out), .rst(rst), .count(count), .done(done));

  task automatic check(input string when);
    logic [9:0] outputs;
    outputs = {done, count};
    if ((^outputs) === 1'bx) begin
      for (int i = 0; i < 10; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
      $display("unknown output %s: done %b count %b", when, done, count);
    end
  endtask

  initial begin
    // reset alone, with both clocks still unknown
    rst = 1'b1;
    #1000 check("with no clock edge");

    clk = 1'b0;
    div_out = 1'b0;
    fork
      forever #5000 clk = ~clk;
      forever #4000 div_out = ~div_out;
    join_none
    repeat (5) begin
      @(posedge clk);
      check("in reset");
    end

    rst = 1'b0;
    repeat (80) begin
      @(posedge clk);
      check("after reset");
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
