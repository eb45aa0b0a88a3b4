// Self-checking bench of hp_counter over random clock ratios and phases.
`timescale 1ps/1ps

module counter_tb;

  localparam int WINDOW = 24;
  localparam int CLK_PS = 10000;
  localparam int TRIALS = 60;

  logic clk = 1'b0;
  logic div_out = 1'b0;
  logic rst = 1'b1;
  logic [8:0] count;
  logic done;

  int div_half_ps = 4000;
  int failures = 0;
  int odd_totals = 0;
  int seed = 7;

  hp_counter dut (.clk(clk), .div_out(div_out), .rst(rst), .count(count), .done(done));

  // CLOCKS
  always #(CLK_PS / 2) clk = ~clk;
  always #(div_half_ps) div_out = ~div_out;

  // ONE WINDOW
  // The ideal total is twice the window over the div_out period. Each half
  // count is within one edge of its ideal, so the total is within two.
  task automatic measure(input int half_ps, input int phase_ps);
    real ideal;
    int timeout;
    logic [8:0] reading;
    rst = 1'b1;
    #(phase_ps);
    div_half_ps = half_ps;
    #(3 * CLK_PS);
    @(negedge clk) rst = 1'b0;
    timeout = 0;
    while (!done && timeout < 200) begin
      @(posedge clk);
      timeout++;
    end
    ideal = 2.0 * WINDOW * CLK_PS / (2.0 * half_ps);
    if (!done) begin
      failures++;
      $display("FAIL half %0d ps: done never rose", half_ps);
    end else if (count >= ideal + 2.0 || count <= ideal - 2.0) begin
      failures++;
      $display("FAIL half %0d ps: count %0d, ideal %.2f", half_ps, count, ideal);
    end
    if (done && count[0]) odd_totals++;

    // the reading holds until reset
    reading = count;
    repeat (20) @(posedge clk);
    if (!done || count !== reading) begin
      failures++;
      $display("FAIL half %0d ps: reading moved from %0d to %0d", half_ps, reading, count);
    end
  endtask

  initial begin
    int half;
    int phase;

    // directed: 125 MHz, then ratios whose ideal total is odd
    measure(4000, 0);
    measure(4040, 1234);
    measure(3960, 777);

    // random ratios over the ring range, 75 to 200 MHz at div_out
    for (int trial = 0; trial < TRIALS; trial++) begin
      half = 2500 + $unsigned($random(seed)) % 4167;
      phase = $unsigned($random(seed)) % CLK_PS;
      measure(half, phase);
    end

    // reset in the middle of a window clears the reading
    rst = 1'b1;
    #(2 * CLK_PS);
    @(negedge clk) rst = 1'b0;
    repeat (20) @(posedge clk);
    rst = 1'b1;
    #1000;
    if (done !== 1'b0 || count !== '0) begin
      failures++;
      $display("FAIL reset in the window left done %b count %0d", done, count);
    end

    if (odd_totals == 0) begin
      failures++;
      $display("FAIL no odd total in %0d windows", TRIALS + 3);
    end
    $display("odd_totals = %0d", odd_totals);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
