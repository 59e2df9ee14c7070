`timescale 1ns / 1ps

module sequencer_reset_tb;

  parameter int N_RESET = 12;
  parameter int N_SETTLE = 4;
  parameter int TRIALS = 200;
  parameter int SEED = 7;

  localparam int READY_EDGE = N_RESET + N_SETTLE + 2;

  logic chop, enable;                                  // unknown from time zero
  logic bias_en, rst, ready;

  int seed = SEED;
  int unknown_outputs = 0;
  int samples = 0;

  // The gate netlist is synthesised with the default counts.
`ifdef GATES
  sequencer dut (
`else
  sequencer #(.N_RESET(N_RESET), .N_SETTLE(N_SETTLE)) dut (
`endif
    .chop(chop), .enable(enable), .bias_en(bias_en), .rst(rst), .ready(ready)
  );

  // CHECK
  task automatic check_known(input string when);
    logic [2:0] outputs;
    outputs = {bias_en, rst, ready};
    samples++;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.3f us: bias_en rst ready are %b %s", $realtime / 1.0e3, outputs, when);
      end
  endtask

  // RANDOM LEVELS
  function automatic logic random_level(input bit allow_unknown);
    // Icarus 13 crashes on this call as a declaration's initial value.
    int pick;
    pick = $unsigned($random(seed)) % (allow_unknown ? 4 : 2);
    case (pick)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // Random state in every flop, unknown bits included. The gate netlist keeps its state in
  // the kit's primitives, where it can only be reached through the inputs.
`ifndef GATES
  logic [$bits(dut.count)-1:0] count_value;
  logic meta_value, bias_value, rst_value, ready_value;
`endif

  task scramble_state();
`ifndef GATES
    for (int bit_index = 0; bit_index < $bits(count_value); bit_index++)
      count_value[bit_index] = random_level(1'b1);
    meta_value = random_level(1'b1);
    bias_value = random_level(1'b1);
    rst_value = random_level(1'b1);
    ready_value = random_level(1'b1);
    force dut.count = count_value;
    force dut.enable_meta = meta_value;
    force dut.bias_en = bias_value;
    force dut.rst = rst_value;
    force dut.ready = ready_value;
    #1ns;
    release dut.count;
    release dut.enable_meta;
    release dut.bias_en;
    release dut.rst;
    release dut.ready;
`endif
  endtask

  // Random inputs for a random time, unknown levels included.
  task automatic wander();
    repeat ($unsigned($random(seed)) % (2 * READY_EDGE) + 1) begin
      chop = random_level(1'b1);
      enable = random_level(1'b1);
      #(1us + ($unsigned($random(seed)) % 10000) * 1ns);
    end
  endtask

  // Enable comes from high or unknown, so that its fall is an edge even in the RTL. Chop takes
  // every level while enable stays low.
  task automatic apply_reset();
    enable = random_level(1'b1) === 1'b0 ? 1'bx : 1'b1;
    #1ns;
    enable = 1'b0;
    #10ns;
    check_known("10 ns after enable fell");
    repeat (8) begin
      chop = random_level(1'b1);
      #1us;
      check_known($sformatf("in reset with chop %b", chop));
    end
  endtask

  // A clean wake-up after reset: every output known at every edge.
  task automatic wake_known();
    chop = 1'b0;
    #5us;
    enable = 1'b1;
    repeat (READY_EDGE + 3) begin
      #10us chop = 1'b1;
      #1us check_known("after a chop edge");
      #9us chop = 1'b0;
    end
  endtask

  initial begin
    // Inputs and flops unknown from time zero.
    #1us;
    apply_reset();
    wake_known();

    for (int trial = 0; trial < TRIALS; trial++) begin
      wander();
      scramble_state();
      apply_reset();
      wake_known();
    end

    $display("%0d samples in %0d trials", samples, TRIALS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
