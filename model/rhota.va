// RHOTA regulator model

`include "disciplines.vams"
`include "constants.vams"

module rhota(VIN, VSS, VOUT, VREF);
  inout VIN, VSS, VOUT, VREF;
  electrical VIN, VSS, VOUT, VREF;
  electrical FB, GATE;

  // Set the trim code, two's complement, and the divider's VOUT/FB ratio at each tap index
  parameter integer trim = 0 from [-16:15];
  parameter real ratio_0 = 1.2 from (1:inf);
  parameter real ratio_1 = 1.2 from (1:inf);
  parameter real ratio_2 = 1.2 from (1:inf);
  parameter real ratio_3 = 1.2 from (1:inf);
  parameter real ratio_4 = 1.2 from (1:inf);
  parameter real ratio_5 = 1.2 from (1:inf);
  parameter real ratio_6 = 1.2 from (1:inf);
  parameter real ratio_7 = 1.2 from (1:inf);
  parameter real ratio_8 = 1.2 from (1:inf);
  parameter real ratio_9 = 1.2 from (1:inf);
  parameter real ratio_10 = 1.2 from (1:inf);
  parameter real ratio_11 = 1.2 from (1:inf);
  parameter real ratio_12 = 1.2 from (1:inf);
  parameter real ratio_13 = 1.2 from (1:inf);
  parameter real ratio_14 = 1.2 from (1:inf);
  parameter real ratio_15 = 1.2 from (1:inf);
  parameter real ratio_16 = 1.2 from (1:inf);
  parameter real ratio_17 = 1.2 from (1:inf);
  parameter real ratio_18 = 1.2 from (1:inf);
  parameter real ratio_19 = 1.2 from (1:inf);
  parameter real ratio_20 = 1.2 from (1:inf);
  parameter real ratio_21 = 1.2 from (1:inf);
  parameter real ratio_22 = 1.2 from (1:inf);
  parameter real ratio_23 = 1.2 from (1:inf);
  parameter real ratio_24 = 1.2 from (1:inf);
  parameter real ratio_25 = 1.2 from (1:inf);
  parameter real ratio_26 = 1.2 from (1:inf);
  parameter real ratio_27 = 1.2 from (1:inf);
  parameter real ratio_28 = 1.2 from (1:inf);
  parameter real ratio_29 = 1.2 from (1:inf);
  parameter real ratio_30 = 1.2 from (1:inf);
  parameter real ratio_31 = 1.2 from (1:inf);
  parameter real upper_leg = 10k from (0:inf);
  parameter real bleed = 0 from [0:inf);

  // Describe the amplifier at four gate drives of the pass device, lowest first
  // The offset is FB - VREF at zero amplifier output current with the replica following the gate,
  // and its slope against the drive is the inverse of the amplifier's gain, which can take either sign.
  // Supply is the change of the offset per volt of VIN at a fixed drive.
  parameter real drive_0 = 0.5 from (0:inf);
  parameter real drive_1 = 0.6 from (0:inf);
  parameter real drive_2 = 0.7 from (0:inf);
  parameter real drive_3 = 0.8 from (0:inf);
  parameter real offset_0 = 0;
  parameter real offset_1 = 0;
  parameter real offset_2 = 0;
  parameter real offset_3 = 0;
  parameter real slope_0 = 0;
  parameter real slope_1 = 0;
  parameter real slope_2 = 0;
  parameter real slope_3 = 0;
  parameter real gm_amp_0 = 10u from (0:inf);
  parameter real gm_amp_1 = 10u from (0:inf);
  parameter real gm_amp_2 = 10u from (0:inf);
  parameter real gm_amp_3 = 10u from (0:inf);
  parameter real supply_0 = 0;
  parameter real supply_1 = 0;
  parameter real supply_2 = 0;
  parameter real supply_3 = 0;
  parameter real iq_0 = 0 from [0:inf);
  parameter real iq_1 = 0 from [0:inf);
  parameter real iq_2 = 0 from [0:inf);
  parameter real iq_3 = 0 from [0:inf);
  parameter real vsupply = 1.8 from (0:inf);

  // Describe the pass device at the same drives and the characterised VSD
  parameter real current_0 = 20u from (0:inf);
  parameter real current_1 = 100u from (0:inf);
  parameter real current_2 = 1m from (0:inf);
  parameter real current_3 = 5m from (0:inf);
  parameter real gm_pass_0 = 1m from (0:inf);
  parameter real gm_pass_1 = 1m from (0:inf);
  parameter real gm_pass_2 = 1m from (0:inf);
  parameter real gm_pass_3 = 1m from (0:inf);
  parameter real gds_pass_0 = 0 from [0:inf);
  parameter real gds_pass_1 = 0 from [0:inf);
  parameter real gds_pass_2 = 0 from [0:inf);
  parameter real gds_pass_3 = 0 from [0:inf);
  parameter real vsd_char = 0.6 from (0:inf);

  // Give the capacitance at the gate and the output, the gate's to VIN at each drive
  parameter real c_gate_vin_0 = 4p from [0:inf);
  parameter real c_gate_vin_1 = 4p from [0:inf);
  parameter real c_gate_vin_2 = 4p from [0:inf);
  parameter real c_gate_vin_3 = 4p from [0:inf);
  parameter real c_gate_vout = 14p from [0:inf);
  parameter real c_gate_vss = 0 from [0:inf);
  parameter real c_out_vin = 0 from [0:inf);
  parameter real c_out_vss = 0 from [0:inf);

  // Size the rail clamp, which passes under 0.1 pA more than 0.2 V inside the rails
  localparam real rail = 1m;
  localparam real knee = 10m;

  // Bound the offset curve's ends over this span of drive
  localparam real reach = 0.1;

  real ratio, drive, error, transconductance, channel, lambda;

  // Interpolate linearly between four points, held at the ends
  analog function real lookup;
    input x, x0, x1, x2, x3, y0, y1, y2, y3;
    real x, x0, x1, x2, x3, y0, y1, y2, y3;
    begin
      if (x <= x0)
        lookup = y0;
      else if (x <= x1)
        lookup = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
      else if (x <= x2)
        lookup = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
      else if (x <= x3)
        lookup = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
      else
        lookup = y3;
    end
  endfunction

  // Integrate one segment of a straight-line capacitance from xa up to x
  analog function real segment;
    input x, xa, xb, ca, cb;
    real x, xa, xb, ca, cb, width;
    begin
      width = min(max(x, xa), xb) - xa;
      segment = ca * width + (cb - ca) * width * width / (2 * (xb - xa));
    end
  endfunction

  // Integrate the gate-source charge, whose capacitance follows the drive as lookup does
  analog function real charge;
    input x, x0, x1, x2, x3, c0, c1, c2, c3;
    real x, x0, x1, x2, x3, c0, c1, c2, c3;
    begin
      charge = c0 * min(x, x0) + segment(x, x0, x1, c0, c1) + segment(x, x1, x2, c1, c2)
             + segment(x, x2, x3, c2, c3) + c3 * max(x - x3, 0);
    end
  endfunction

  // Draw a cubic Hermite segment through two points with their slopes
  analog function real hermite;
    input x, xa, xb, ya, yb, sa, sb;
    real x, xa, xb, ya, yb, sa, sb, h, t;
    begin
      h = xb - xa;
      t = (x - xa) / h;
      hermite = (2 * t * t * t - 3 * t * t + 1) * ya + (t * t * t - 2 * t * t + t) * h * sa
              + (-2 * t * t * t + 3 * t * t) * yb + (t * t * t - t * t) * h * sb;
    end
  endfunction

  // Draw a Hermite curve through four points with their slopes, straight or bounded beyond the ends
  // A bounded end bends away over span, so that an amplifier that is driven far from its points
  // still settles within a few millivolts of offset instead of finding a gate kilovolts off.
  analog function real curve;
    input x, x0, x1, x2, x3, y0, y1, y2, y3, s0, s1, s2, s3, span;
    real x, x0, x1, x2, x3, y0, y1, y2, y3, s0, s1, s2, s3, span;
    begin
      if (x <= x0)
        curve = span > 0 ? y0 + s0 * span * tanh((x - x0) / span) : y0 + (x - x0) * s0;
      else if (x <= x1)
        curve = hermite(x, x0, x1, y0, y1, s0, s1);
      else if (x <= x2)
        curve = hermite(x, x1, x2, y1, y2, s1, s2);
      else if (x <= x3)
        curve = hermite(x, x2, x3, y2, y3, s2, s3);
      else
        curve = span > 0 ? y3 + s3 * span * tanh((x - x3) / span) : y3 + (x - x3) * s3;
    end
  endfunction

  analog begin
    // Pick the tap ratio, index = trim + 16
    case (trim + 16)
      0: ratio = ratio_0;
      1: ratio = ratio_1;
      2: ratio = ratio_2;
      3: ratio = ratio_3;
      4: ratio = ratio_4;
      5: ratio = ratio_5;
      6: ratio = ratio_6;
      7: ratio = ratio_7;
      8: ratio = ratio_8;
      9: ratio = ratio_9;
      10: ratio = ratio_10;
      11: ratio = ratio_11;
      12: ratio = ratio_12;
      13: ratio = ratio_13;
      14: ratio = ratio_14;
      15: ratio = ratio_15;
      16: ratio = ratio_16;
      17: ratio = ratio_17;
      18: ratio = ratio_18;
      19: ratio = ratio_19;
      20: ratio = ratio_20;
      21: ratio = ratio_21;
      22: ratio = ratio_22;
      23: ratio = ratio_23;
      24: ratio = ratio_24;
      25: ratio = ratio_25;
      26: ratio = ratio_26;
      27: ratio = ratio_27;
      28: ratio = ratio_28;
      29: ratio = ratio_29;
      30: ratio = ratio_30;
      default: ratio = ratio_31;
    endcase

    // Divide the output and bleed its minimum load
    I(VOUT, FB) <+ V(VOUT, FB) / upper_leg;
    I(FB, VSS) <+ V(FB, VSS) * (ratio - 1) / upper_leg;
    I(VOUT, VSS) <+ V(VOUT, VSS) * bleed;

    // Drive the gate
    // The amplifier's bias follows the replica, so its figures are read at the gate drive.
    drive = V(VIN, GATE);
    error = curve(drive, drive_0, drive_1, drive_2, drive_3,
                  offset_0, offset_1, offset_2, offset_3, slope_0, slope_1, slope_2, slope_3, reach)
          + lookup(drive, drive_0, drive_1, drive_2, drive_3, supply_0, supply_1, supply_2, supply_3)
            * (V(VIN, VSS) - vsupply);
    transconductance = lookup(drive, drive_0, drive_1, drive_2, drive_3, gm_amp_0, gm_amp_1, gm_amp_2, gm_amp_3);
    I(VSS, GATE) <+ transconductance * (V(FB, VREF) - error);
    I(VIN, VSS) <+ lookup(drive, drive_0, drive_1, drive_2, drive_3, iq_0, iq_1, iq_2, iq_3);

    // Clamp the gate at the rails, as the junctions of the amplifier's output devices do
    // Without it the gate has no path at DC away from the points, and the first iteration is singular.
    I(GATE, VIN) <+ rail * knee * ln(1 + limexp(V(GATE, VIN) / knee));
    I(VSS, GATE) <+ rail * knee * ln(1 + limexp(V(VSS, GATE) / knee));

    // Pass the load current
    // ln(current) follows a Hermite curve whose slopes are gm/I at the four drives.
    // The model holds while the loop regulates. It has no dropout, current limit or reverse current.
    channel = limexp(curve(drive, drive_0, drive_1, drive_2, drive_3,
                           ln(current_0), ln(current_1), ln(current_2), ln(current_3),
                           gm_pass_0 / current_0, gm_pass_1 / current_1,
                           gm_pass_2 / current_2, gm_pass_3 / current_3, 0));
    lambda = lookup(drive, drive_0, drive_1, drive_2, drive_3, gds_pass_0 / current_0,
                    gds_pass_1 / current_1, gds_pass_2 / current_2, gds_pass_3 / current_3);
    I(VIN, VOUT) <+ channel * (1 + lambda * (V(VIN, VOUT) - vsd_char));

    // Split the poles
    I(VIN, GATE) <+ ddt(charge(drive, drive_0, drive_1, drive_2, drive_3,
                               c_gate_vin_0, c_gate_vin_1, c_gate_vin_2, c_gate_vin_3));
    I(GATE, VOUT) <+ c_gate_vout * ddt(V(GATE, VOUT));
    I(GATE, VSS) <+ c_gate_vss * ddt(V(GATE, VSS));
    I(VOUT, VIN) <+ c_out_vin * ddt(V(VOUT, VIN));
    I(VOUT, VSS) <+ c_out_vss * ddt(V(VOUT, VSS));
  end
endmodule
