// Tone testbench for the channel model: one sine at the pins, the model's record to a file.
`timescale 1ns/1ps

module tone_tb;

  real freq = 1e3;        // Hz
  real amplitude = 50e-6; // differential peak, V
  real rst_end = 40e-6;   // s
  real stop = 1.2e-3;     // s
  real record_from = 0.0; // s
  integer every = 1;       // model steps a recorded row
  string out = "model.txt";
  integer file;

  logic chop = 1'b0;
  logic bias_en = 1'b1;
  logic rst = 1'b1;
  real vin = 0.0;
  real vout;

  channel_model dut (.chop(chop), .bias_en(bias_en), .rst(rst), .vin(vin), .vout(vout));

  // CHOP
  // first rising edge at 10 us and every 20 us after, as in the transistor decks
  initial begin
    #10000;
    forever begin
      chop = 1'b1;
      #10000;
      chop = 1'b0;
      #10000;
    end
  end

  // STIMULUS AND RECORD
  // The input is updated half a model step away from the model's own steps, so that no step
  // races with it.
  initial begin
    real now;
    integer count;
    void'($value$plusargs("freq=%g", freq));
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("rst_end=%g", rst_end));
    void'($value$plusargs("stop=%g", stop));
    void'($value$plusargs("record_from=%g", record_from));
    void'($value$plusargs("every=%d", every));
    void'($value$plusargs("out=%s", out));
    if (!(freq > 0.0 && stop > 0.0 && every > 0))
      $fatal(1, "tone_tb: freq, stop and every must be positive");
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "tone_tb: cannot write %s", out);
    $fdisplay(file, "time chop vin vout");
    count = 0;
    #(dut.STEP_NS / 2.0);
    forever begin
      now = $realtime * 1e-9;
      if (now > stop) begin
        $fclose(file);
        $finish;
      end
      vin = amplitude * $sin(2.0 * 3.14159265358979 * freq * now);
      rst = now < rst_end;
      if (now >= record_from && count % every == 0)
        $fdisplay(file, "%.12e %0d %.15e %.15e", now, chop, vin, vout);
      count = count + 1;
      #(dut.STEP_NS);
    end
  end

endmodule
