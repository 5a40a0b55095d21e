module sequencer #(
  parameter int N_B = 2,
  parameter int N_V = 6
) (
  input  logic clk,
  input  logic rst_n,
  output logic cds_hold,
  output logic lpf_bypass,
  output logic valid
);

  localparam int WIDTH = $clog2(N_V + 1);

  // reset synchroniser, one flip-flop: at 500 khz its output has most of a period to resolve
  // before the counter samples it
  logic run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run_n <= 1'b0;
    else        run_n <= 1'b1;

  // edge counter in Gray code, saturates at N_V; one bit moves at each edge, so the bypass decoded
  // from it has no glitch and needs no register of its own
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  always_comb begin
    count[WIDTH-1] = gray[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      count[bit_index] = count[bit_index + 1] ^ gray[bit_index];
  end

  assign count_next = (count == WIDTH'(N_V)) ? count : count + 1'b1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) gray <= '0;
    else        gray <= count_next ^ (count_next >> 1);

  // valid is taken on the falling edge so that it never moves during a hold transfer
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) valid <= 1'b0;
    else        valid <= (count == WIDTH'(N_V));

  // the CDS reset ends with the synchroniser, so the fast servo settles with R switching before the bypass ends
  assign cds_hold   = !run_n;
  assign lpf_bypass = (count < WIDTH'(N_B));

endmodule
