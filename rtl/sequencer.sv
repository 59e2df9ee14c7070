// Power-up sequencer of the channel, clocked by the chopper clock.
module sequencer #(
  parameter int N_RESET = 12,  // chop cycles of rst after bias_en
  parameter int N_SETTLE = 4   // chop cycles from rst release to ready
) (
  input  logic chop,
  input  logic enable,         // asynchronous, low is power-down
  output logic bias_en,
  output logic rst,
  output logic ready
);

  localparam int LAST = N_RESET + N_SETTLE - 1;
  localparam int COUNT_WIDTH = $clog2(LAST + 1);

  logic                   enable_meta;
  logic [COUNT_WIDTH-1:0] count;

  if (N_RESET < 1 || N_SETTLE < 1) begin : check_counts
    $error("sequencer: N_RESET and N_SETTLE must be at least 1");
  end

  // ENABLE SYNCHRONISER
  // bias_en is the second stage. Only enable_meta can see enable released near a chop edge.
  // Every later flop has its reset value at D until bias_en rises, so its release is safe.
  always_ff @(posedge chop or negedge enable) begin
    if (!enable) begin
      enable_meta <= 1'b0;
      bias_en     <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      bias_en     <= enable_meta;
    end
  end

  // CYCLE COUNTER
  // Counts chop cycles from bias_en and stops at LAST.
  always_ff @(posedge chop or negedge enable) begin
    if (!enable)
      count <= '0;
    else if (bias_en && count != COUNT_WIDTH'(LAST))
      count <= count + 1'b1;
  end

  // RESET AND READY
  always_ff @(posedge chop or negedge enable) begin
    if (!enable) begin
      rst   <= 1'b1;
      ready <= 1'b0;
    end else begin
      rst   <= !(bias_en && count >= COUNT_WIDTH'(N_RESET - 1));
      ready <= bias_en && count == COUNT_WIDTH'(LAST);
    end
  end

endmodule
