`timescale 1ns / 1ps

module qualify #(
    parameter int N = 64
) (
    input  logic clk,
    input  logic sig,
    input  logic pd,
    output logic clk_ok,
    output logic clk_q,
    output logic down
);

  // N counts whole cycles: the first edge after sig only opens a cycle, and
  // the synchroniser takes the next, so the counter itself sees N - 1 edges
  localparam int LAST = N - 2;
  localparam int WIDTH = $clog2(N);

  if (N < 3) begin : too_few_cycles
    $fatal(1, "qualify: N must be 3 or more");
  end

  // clear while the light is lost or power-down is asked for
  logic clear_n;
  assign clear_n = sig & ~pd;

  // clear asserted at once, released on clk
  logic [1:0] release_sync;
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  end

  logic ready;
  assign ready = release_sync[1];

  // whole cycles with the light present
  logic [WIDTH-1:0] count;
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      count  <= '0;
      clk_ok <= 1'b0;
    end else if (!clk_ok) begin
      if (count == WIDTH'(LAST)) clk_ok <= 1'b1;
      else count <= count + 1'b1;
    end
  end

  // the kit's latch-and-gate cell passes whole clk pulses only
  sky130_fd_sc_hd__dlclkp_2 clock_gate (
      .CLK (clk),
      .GATE(clk_ok),
      .GCLK(clk_q)
  );

  // down follows pd after two falling clk edges, by which clk_q's last
  // pulse has ended; it falls with pd at once
  logic [1:0] down_sync;
  always_ff @(negedge clk or negedge pd) begin
    if (!pd) down_sync <= '0;
    else down_sync <= {down_sync[0], 1'b1};
  end

  assign down = down_sync[1];

endmodule
