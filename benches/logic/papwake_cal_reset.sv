// Reset test of papwake_cal: no output bit may be unknown once rst_n is low.

`timescale 1ns/1ps

module papwake_cal_reset;

  localparam real PERIOD = 250.0;
  localparam int  HELD   = 27;           // clk, en and cmp each held at 0, 1 or x
  localparam int  RUN    = 4;            // en and cmp each at 0 or 1, clock running
  localparam int  WIDTH  = 14;

  // Every register starts unknown, and rst_n falls from x at 10 ns.
  logic rst_n = 1'bx;
  logic run_clk = 1'b0;
  int   unknowns = 0;

  // INPUTS HELD DURING RESET
  logic [WIDTH-1:0] held_out [HELD];
  logic [2:0]       held_in  [HELD];

  for (genvar i = 0; i < HELD; i++) begin : held
    logic clk, en, cmp;
    assign clk = (i % 3 == 0) ? 1'b0 : (i % 3 == 1) ? 1'b1 : 1'bx;
    assign en  = ((i / 3) % 3 == 0) ? 1'b0 : ((i / 3) % 3 == 1) ? 1'b1 : 1'bx;
    assign cmp = ((i / 9) % 3 == 0) ? 1'b0 : ((i / 9) % 3 == 1) ? 1'b1 : 1'bx;
    assign held_in[i] = {clk, en, cmp};
    papwake_cal dut (
      .clk, .rst_n, .en, .cmp,
      .pwr_en (held_out[i][13]), .hold   (held_out[i][12]), .short (held_out[i][11]),
      .park   (held_out[i][10]), .eq     (held_out[i][9]),  .strobe(held_out[i][8]),
      .trim   (held_out[i][7:2]), .ready (held_out[i][1]),  .sat   (held_out[i][0])
    );
  end

  // CLOCK RUNNING THROUGH AND AFTER RESET
  logic [WIDTH-1:0] run_out [RUN];

  for (genvar i = 0; i < RUN; i++) begin : running
    logic en, cmp;
    assign en  = i[0];
    assign cmp = i[1];
    papwake_cal dut (
      .clk (run_clk), .rst_n, .en, .cmp,
      .pwr_en (run_out[i][13]), .hold   (run_out[i][12]), .short (run_out[i][11]),
      .park   (run_out[i][10]), .eq     (run_out[i][9]),  .strobe(run_out[i][8]),
      .trim   (run_out[i][7:2]), .ready (run_out[i][1]),  .sat   (run_out[i][0])
    );
  end

  always #(PERIOD / 2.0) run_clk = ~run_clk;

  // COUNTING
  task automatic count_held(input string when);
    for (int i = 0; i < HELD; i++)
      for (int b = 0; b < WIDTH; b++)
        if (held_out[i][b] !== 1'b0 && held_out[i][b] !== 1'b1) begin
          unknowns++;
          $display("unknown bit %0d %s, clk en cmp held at %b", b, when, held_in[i]);
        end
  endtask

  task automatic count_running(input string when);
    for (int i = 0; i < RUN; i++)
      for (int b = 0; b < WIDTH; b++)
        if (run_out[i][b] !== 1'b0 && run_out[i][b] !== 1'b1) begin
          unknowns++;
          $display("unknown bit %0d %s, en cmp at %b%b, clock running", b, when, i[0], i[1]);
        end
  endtask

  initial begin
    #10 rst_n = 1'b0;

    #5;
    count_held("just after rst_n fell");
    count_running("just after rst_n fell");

    // held for some clocks, then released with the clock running
    #(4 * PERIOD);
    count_held("in reset");
    count_running("in reset");
    rst_n = 1'b1;
    for (int c = 0; c < 100; c++) begin
      @(negedge run_clk);
      count_running($sformatf("%0d clocks after release", c));
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
