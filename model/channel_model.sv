// Real-number model of the recording channel, differential, on a fixed time step.
`timescale 1ns/1ps

module channel_model #(
  parameter real CIN = 300e-12,   // input capacitor, each side (F)
  parameter real CF = 3e-12,      // feedback capacitor, each side (F)
  parameter real CP = 54e-15,     // summing node to ground, each side (F)
  parameter real A0 = 17e3,       // amplifier gain at DC, summing nodes to outputs
  parameter real FC = 9.3e3,      // closed-loop upper corner (Hz)
  parameter real RPR = 14e9,      // pseudo-resistor at its operating point, each side (Ohm)
  parameter real ISAT = 1.9e-12,  // pseudo-resistor current range toward saturation (A)
  parameter real CG = 47e-15,     // capacitance the input chopper moves at each gate (F)
  parameter real FCHOP = 50e3,    // chopper frequency (Hz)
  parameter real VOS = 0.0,       // first-stage offset, referred to its input (V)
  parameter real IIMB = 0.0,      // DC current into sump less that into sumn (A)
  parameter real VMAX = 1.1,      // differential output swing, each way (V)
  parameter real DT = 100e-9      // time step (s)
) (
  input  logic chop,     // chopper clock, 50 kHz
  input  logic bias_en,  // from the sequencer
  input  logic rst,      // from the sequencer: Cf shorted, summing nodes at vcm
  input  real  vin,      // differential input at the pins (inp - inn), V
  output real  vout      // differential output (outp - outn), V
);

  localparam real PI = 3.14159265358979;

  // DERIVED
  localparam real CTOT = CIN + CF + CP;             // summing node, each side
  localparam real BETA = CF / CTOT;                 // feedback factor
  localparam real WU = 2.0 * PI * FC / (BETA + 1.0 / A0);  // unity-gain frequency (rad/s)
  localparam real WP = WU / A0;                     // amplifier's dominant pole (rad/s)
  localparam real RSW = 1.0 / (4.0 * FCHOP * CG);   // switched input capacitance, between the nodes
  localparam real STEP_NS = DT * 1e9;

  initial begin
    if (CIN <= 0.0 || CF <= 0.0 || CP < 0.0 || A0 <= 0.0 || FC <= 0.0 || RPR <= 0.0 ||
        ISAT <= 0.0 || CG <= 0.0 || FCHOP <= 0.0 || VMAX <= 0.0 || DT <= 0.0)
      $fatal(1, "channel_model: every capacitance, gain, frequency, resistance, current, swing and step must be positive");
    // Forward Euler is exact enough only well below the closed loop's pole.
    if (2.0 * PI * FC * DT > 0.1)
      $fatal(1, "channel_model: time step %g s is too long for an upper corner of %g Hz", DT, FC);
  end

  // STATE
  real charge = 0.0;  // Ctot vs - Cin vin + Cf vout, differential
  real drive = 0.0;   // amplifier's linear output, before the swing limit
  real vsum = 0.0;    // summing nodes, sump - sumn
  real vo = 0.0;
  real ipr;           // differential pseudo-resistor current, out of the summing nodes
  real sign;

  initial vout = 0.0;

  always #(STEP_NS) begin
    if (!bias_en || rst) begin
      // Cf cleared and both plates at vcm; the input capacitors follow the pins
      drive = 0.0;
      vo = 0.0;
      vsum = 0.0;
      charge = -CIN * vin;
    end else begin
      // SUMMING NODES
      vsum = (charge + CIN * vin - CF * vo) / CTOT;
      ipr = 2.0 * ISAT * $tanh((vo + vsum) / (2.0 * RPR * ISAT));
      charge = charge + DT * (IIMB - ipr - 2.0 * vsum / RSW);

      // AMPLIFIER
      // The output chopper commutes the first stage's offset, and the Miller stage integrates
      // it into a triangle.
      sign = chop ? 1.0 : -1.0;
      drive = drive + DT * (WU * (vsum + sign * VOS) - WP * drive);
      vo = VMAX * $tanh(drive / VMAX);
    end
    vout = vo;
  end

endmodule
