// Ring-frequency counter for the trim search, counting both edges of div_out over a window of clk cycles.

module hp_counter #(
  parameter int WINDOW = 24,  // clk cycles the gate stays open
  parameter int START  = 1,   // clk cycles from reset release to the gate opening
  parameter int DRAIN  = 4,   // clk cycles from the gate closing to the read
  parameter int WIDTH  = 8    // bits of each half count
) (
  input  logic             clk,
  input  logic             div_out,
  input  logic             rst,      // asynchronous, active high
  output logic [WIDTH:0]   count,
  output logic             done
);

  // CLK DOMAIN RESET
  logic clk_rst_meta, clk_rst;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      clk_rst_meta <= 1'b1;
      clk_rst      <= 1'b1;
    end else begin
      clk_rst_meta <= 1'b0;
      clk_rst      <= clk_rst_meta;
    end
  end

  // WINDOW SEQUENCER
  localparam int TOTAL = START + WINDOW + DRAIN;
  localparam int TICK_BITS = $clog2(TOTAL + 1);

  logic [TICK_BITS-1:0] tick;
  logic                 gate;

  always_ff @(posedge clk or posedge clk_rst) begin
    if (clk_rst) begin
      tick <= '0;
      gate <= 1'b0;
    end else begin
      if (tick != TICK_BITS'(TOTAL))
        tick <= tick + 1'b1;
      gate <= (tick >= TICK_BITS'(START)) && (tick < TICK_BITS'(START + WINDOW));
    end
  end

  // RISING-EDGE HALF
  // Reset leaves this domain asynchronously. That is safe because the gate
  // stays low for START clk cycles after reset, so nothing here moves.
  // The gate is brought in separately on each edge of div_out. One synchronizer
  // alone would open and close the gate on the same kind of edge, so both halves
  // would always hold equal counts and the total could only be even.
  logic             rise_meta, rise_gate;
  logic [WIDTH-1:0] rise_count;

  always_ff @(posedge div_out or posedge rst) begin
    if (rst) begin
      rise_meta  <= 1'b0;
      rise_gate  <= 1'b0;
      rise_count <= '0;
    end else begin
      rise_meta <= gate;
      rise_gate <= rise_meta;
      if (rise_gate && rise_count != {WIDTH{1'b1}})
        rise_count <= rise_count + 1'b1;
    end
  end

  // FALLING-EDGE HALF
  logic             fall_meta, fall_gate;
  logic [WIDTH-1:0] fall_count;

  always_ff @(negedge div_out or posedge rst) begin
    if (rst) begin
      fall_meta  <= 1'b0;
      fall_gate  <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_meta <= gate;
      fall_gate <= fall_meta;
      if (fall_gate && fall_count != {WIDTH{1'b1}})
        fall_count <= fall_count + 1'b1;
    end
  end

  // READ AFTER THE WINDOW
  // Each half takes its last count on the second edge of its kind after the
  // gate falls. DRAIN clk cycles (40 ns) span 2.4 periods of the slowest
  // div_out that the counter reads (60 MHz, from a 240 MHz ring), so both
  // halves are static by the read and are sampled without a handshake.
  always_ff @(posedge clk or posedge clk_rst) begin
    if (clk_rst) begin
      count <= '0;
      done  <= 1'b0;
    end else if (tick == TICK_BITS'(TOTAL) && !done) begin
      count <= {1'b0, rise_count} + {1'b0, fall_count};
      done  <= 1'b1;
    end
  end

endmodule
