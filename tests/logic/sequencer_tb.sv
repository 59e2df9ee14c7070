`timescale 1ns / 1ps

module sequencer_tb;

  parameter int N_RESET = 12;
  parameter int N_SETTLE = 4;

  // EXPECTED EDGES
  // Rising chop edges counted from the enable rise.
  localparam int BIAS_EDGE = 2;                        // two-flop synchroniser
  localparam int RELEASE_EDGE = BIAS_EDGE + N_RESET;
  localparam int READY_EDGE = RELEASE_EDGE + N_SETTLE;

  localparam realtime HALF_PERIOD = 10us;              // chop at 50 kHz
  localparam realtime SAMPLE_STEP = 1us;
  localparam int CHOP_SAMPLES = 20;                    // samples a chop period
  localparam real TONE_HZ = 1.0e3;
  localparam real TONE_AMPLITUDE = 50.0e-6;            // 100 uVpp
  localparam real PI = 3.14159265358979;

  // The gain must sit inside the gain_1k row (39.5 to 40.5 dB), which the transistor channel
  // meets and the model follows within 0.3 dB. A 30 degree phase window takes a first-order
  // upper corner down to 1.7 kHz and still catches an inverted or delayed output.
  localparam real GAIN_MIN = 94.41;                    // 39.5 dB
  localparam real GAIN_MAX = 105.93;                   // 40.5 dB
  localparam real PHASE_MAX_DEG = 30.0;
  localparam real HELD_MAX = 1.0e-6;                   // V, vout while rst is high
  localparam realtime WINDOW = 1ms;                    // whole tone and chop periods

  logic chop = 1'b0;
  logic enable;
  logic bias_en, rst, ready;
  real vin = 0.0;
  real vout;

  bit chop_running = 1'b1;
  int edges = 0;                                       // rising chop edges since enable rose
  int failures = 0;
  int checks = 0;

  sequencer #(.N_RESET(N_RESET), .N_SETTLE(N_SETTLE)) dut (
    .chop(chop), .enable(enable), .bias_en(bias_en), .rst(rst), .ready(ready)
  );

  channel_model model (
    .chop(chop), .bias_en(bias_en), .rst(rst), .vin(vin), .vout(vout)
  );

  // STIMULUS
  always begin
    #(HALF_PERIOD);
    if (chop_running) chop = !chop;
  end

  always begin
    vin = TONE_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
    #(SAMPLE_STEP);
  end

  always @(posedge chop) edges++;
  always @(posedge enable) edges = 0;

  // CHECKS
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, what);
    end
  endtask

  task automatic check_outputs(input string when);
    logic want_bias, want_rst, want_ready;
    if (enable !== 1'b1) begin
      want_bias = 1'b0;
      want_rst = 1'b1;
      want_ready = 1'b0;
    end else begin
      want_bias = edges >= BIAS_EDGE;
      want_rst = edges < RELEASE_EDGE;
      want_ready = edges >= READY_EDGE;
    end
    check(bias_en === want_bias, $sformatf("bias_en is %b %s, expected %b", bias_en, when, want_bias));
    check(rst === want_rst, $sformatf("rst is %b %s, expected %b", rst, when, want_rst));
    check(ready === want_ready, $sformatf("ready is %b %s, expected %b", ready, when, want_ready));
  endtask

  // Outputs may change only on a rising chop edge or on enable falling.
  // The check waits 1 ps, so that the edge's own time is recorded first.
  realtime last_event = 0;
  realtime changed;
  always @(posedge chop or negedge enable) last_event = $realtime;
  always @(bias_en or rst or ready) begin
    changed = $realtime;
    #1ps;
    check(changed == last_event, $sformatf("outputs changed to %b%b%b away from a chop edge",
          bias_en, rst, ready));
  end

  // Every rising edge and the middle of every high and low phase.
  always @(posedge chop) begin
    #(SAMPLE_STEP);
    check_outputs($sformatf("after edge %0d", edges));
  end
  always @(chop) begin
    #(HALF_PERIOD / 2);
    check_outputs($sformatf("between edges %0d and %0d", edges, edges + 1));
  end

  // Held output: worst magnitude over each stretch with rst high or bias_en low.
  real held_worst = 0.0;
  bit held_seen = 1'b0;
  always begin
    #(SAMPLE_STEP / 2);
    if (rst !== 1'b0 || bias_en !== 1'b1) begin
      held_seen = 1'b1;
      if (magnitude(vout) > held_worst) held_worst = magnitude(vout);
    end else if (held_seen) begin
      check(held_worst <= HELD_MAX, $sformatf("vout reached %g V while held", held_worst));
      held_seen = 1'b0;
      held_worst = 0.0;
    end
    #(SAMPLE_STEP / 2);
  end

  // TONE FIT
  // The fit takes chop-period averages, so that the chopper ripple drops out, and fits sin,
  // cos, offset and slope, so that the slow recovery of the input coupling after release does
  // not leak into the tone. The sin and cos terms are averaged over the same samples.
  real normal[20];                                     // 4 by 5, right-hand side last
  real fit[4];
  real basis[4];

  function automatic void solve_normal();
    for (int col = 0; col < 4; col++) begin
      int pivot = col;
      for (int row = col + 1; row < 4; row++)
        if (magnitude(normal[row * 5 + col]) > magnitude(normal[pivot * 5 + col])) pivot = row;
      for (int k = 0; k < 5; k++) begin
        real swap = normal[col * 5 + k];
        normal[col * 5 + k] = normal[pivot * 5 + k];
        normal[pivot * 5 + k] = swap;
      end
      for (int row = 0; row < 4; row++)
        if (row != col) begin
          real factor = normal[row * 5 + col] / normal[col * 5 + col];
          for (int k = 0; k < 5; k++) normal[row * 5 + k] -= factor * normal[col * 5 + k];
        end
    end
    for (int row = 0; row < 4; row++) fit[row] = normal[row * 5 + 4] / normal[row * 5 + row];
  endfunction

  task automatic check_tone(input string which);
    real start, t, average, gain, phase_deg;
    bit dropped = 1'b0;
    for (int k = 0; k < 20; k++) normal[k] = 0.0;
    start = $realtime;
    while ($realtime < start + WINDOW) begin
      for (int k = 0; k < 4; k++) basis[k] = 0.0;
      average = 0.0;
      repeat (CHOP_SAMPLES) begin
        t = $realtime * 1.0e-9;
        basis[0] += $sin(2.0 * PI * TONE_HZ * t) / CHOP_SAMPLES;
        basis[1] += $cos(2.0 * PI * TONE_HZ * t) / CHOP_SAMPLES;
        basis[3] += (($realtime - start) / WINDOW - 0.5) / CHOP_SAMPLES;
        average += vout / CHOP_SAMPLES;
        if (ready !== 1'b1) dropped = 1'b1;
        #(SAMPLE_STEP);
      end
      basis[2] = 1.0;
      for (int row = 0; row < 4; row++) begin
        for (int col = 0; col < 4; col++) normal[row * 5 + col] += basis[row] * basis[col];
        normal[row * 5 + 4] += basis[row] * average;
      end
    end
    solve_normal();
    gain = $sqrt(fit[0] * fit[0] + fit[1] * fit[1]) / TONE_AMPLITUDE;
    phase_deg = $atan2(fit[1], fit[0]) * 180.0 / PI;
    $display("tone %s: gain %0.3f, phase %0.2f deg", which, gain, phase_deg);
    check(!dropped, $sformatf("ready fell during the tone %s", which));
    check(gain >= GAIN_MIN && gain <= GAIN_MAX,
          $sformatf("tone gain %0.3f %s, expected %0.2f to %0.2f", gain, which, GAIN_MIN, GAIN_MAX));
    check(magnitude(phase_deg) <= PHASE_MAX_DEG,
          $sformatf("tone phase %0.2f deg %s, expected within %0.0f", phase_deg, which, PHASE_MAX_DEG));
  endtask

  // SEQUENCES
  // Enable moves 3 us after a chop edge, so that it never meets one.
  task automatic after_edge(input int count, input bit rising = 1'b1);
    repeat (count) if (rising) @(posedge chop); else @(negedge chop);
    #3us;
  endtask

  task automatic wake(input bit on_high_phase = 1'b0);
    after_edge(1, on_high_phase);
    enable = 1'b1;
  endtask

  // Sleep at once: outputs reset within 10 ns, long before the next chop edge.
  task automatic sleep(input realtime low_time);
    bit chop_before = chop;
    enable = 1'b0;
    #10ns;
    check(chop === chop_before, "a chop edge came before the reset check");
    check(bias_en === 1'b0, $sformatf("bias_en is %b 10 ns after enable fell", bias_en));
    check(rst === 1'b1, $sformatf("rst is %b 10 ns after enable fell", rst));
    check(ready === 1'b0, $sformatf("ready is %b 10 ns after enable fell", ready));
    #(low_time - 10ns);
  endtask

  task automatic wait_ready();
    realtime rose;
    int edge_seen;
    fork : watch
      begin
        @(posedge ready);
        rose = $realtime;
        edge_seen = edges;
      end
      begin
        repeat (READY_EDGE + 2) @(posedge chop);
        edge_seen = -1;
      end
    join_any
    disable watch;
    check(edge_seen == READY_EDGE,
          $sformatf("ready rose on edge %0d, expected %0d", edge_seen, READY_EDGE));
  endtask

  initial begin
    // Power-down from time zero, with the flops unknown.
    #1ns;
    enable = 1'b0;
    after_edge(4);

    // Wake-up and the tone at and after ready.
    wake();
    wait_ready();
    check_tone("in the first ms after ready");
    check_tone("in the second ms after ready");
    if (N_RESET == 12 && N_SETTLE == 4)
      check(READY_EDGE == 18, "ready is not on the 18th edge of the transistor benches");

    // Sleep while chop is high, then wake while it is high.
    after_edge(1, 1'b1);
    sleep(60us);
    wake(1'b1);
    wait_ready();

    // Enable low in the synchroniser, mid-reset and mid-count: each wake counts from zero.
    after_edge(1);
    sleep(2us);
    wake();
    after_edge(1);
    sleep(2us);
    enable = 1'b1;
    after_edge(BIAS_EDGE + (N_RESET - 1) / 2);
    sleep(2us);
    enable = 1'b1;
    after_edge(RELEASE_EDGE + (N_SETTLE - 1) / 2);
    sleep(50us);
    wake();
    wait_ready();

    // Sleep with chop stopped: the reset is asynchronous.
    after_edge(2);
    chop_running = 1'b0;
    #1us;
    sleep(100us);
    chop_running = 1'b1;
    after_edge(3);
    wake();
    wait_ready();
    after_edge(3);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "the bench did not finish within 20 ms");
  end

endmodule
