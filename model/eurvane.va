// Behavioural model of the Eurvane bandgap reference and its trimmed PTAT amplifier.
`include "constants.vams"
`include "disciplines.vams"

module eurvane_model(VDD, VSS, VREF, SIGN, CAL, D5, D4, D3, D2, D1, D0);
  inout VDD, VSS;
  output VREF, SIGN;
  input CAL, D5, D4, D3, D2, D1, D0;
  electrical VDD, VSS, VREF, SIGN, CAL, D5, D4, D3, D2, D1, D0;
  electrical hold;

  // FITTED AT THE CORNER
  parameter real tnom = 27.0;                     // reference temperature of every fit, C
  parameter real vg0 = 1.20;                      // VEB extrapolated to 0 K
  parameter real veb0 = 0.66;                     // VEB at tnom and the PTAT bias
  parameter real eta_eb = 3.5;                    // bow of VEB, in UT ln(T/Tnom)
  parameter real n_eb = 1.0;                      // VEB per UT ln of its bias
  parameter real vx0 = 0.80;                      // VGS8 extrapolated to 0 K
  parameter real vgs0 = 0.40;                     // VGS8 at tnom and the PTAT bias
  parameter real eta_gs = 1.0;                    // bow of VGS8, in UT ln(T/Tnom)
  parameter real n8 = 1.4;                        // slope factor of M8, for its bias shift
  parameter real n0 = 1.30;                       // slope factor of the PTAT pair at tnom
  parameter real n1 = 0.0;                        // its change per kelvin
  parameter real n2 = 0.0;                        // and per kelvin squared
  parameter real dvgs_slope = 0.0;                // pair VGS difference per ln of its current, V
  parameter real dvgs_slope_tc = 0.0;             // its change per kelvin, V/K

  // AMPLIFIER AND TRIM
  parameter real vos = 0.0;                       // input error at code 32, V
  parameter real vos_tc = 0.0;                    // its drift, V/K
  parameter real step = 0.5e-3;                   // input error per code at tnom, V
  parameter real step_tc = 0.0;                   // relative change of the step per kelvin

  // SUMMING WEIGHTS (K R4 / R of each term, and their drift)
  parameter real w_ctat = 0.469;
  parameter real w_ctat_tc1 = 0.0;
  parameter real w_ctat_tc2 = 0.0;
  parameter real w_nl = 0.560;
  parameter real w_nl_tc1 = 0.0;
  parameter real w_nl_tc2 = 0.0;
  parameter real w_ptat = 6.10;
  parameter real w_ptat_tc1 = 0.0;
  parameter real w_ptat_tc2 = 0.0;

  // SENSE AND LOOP DYNAMICS
  parameter real sense_width = 20e-6;             // input error that swings SIGN half-way, V
  parameter real tau_sign = 0.3e-6;               // sense inverter response
  parameter real tau_loop = 5e-6;                 // VREF settling while the loop is closed
  parameter real threshold = 0.5;                 // logic threshold, fraction of VDD
  parameter real node_cap = 1e-12;                // scale of the internal state nodes, F

  real tk, t0, ut, dt, supply, cal, code, slope, error, error_cal;
  real dvgs_zero, ratio, vr1_zero, vr1, bias_shift, veb, vgs8, target;
  integer iteration;

  analog begin
    tk = $temperature;
    t0 = tnom + `P_CELSIUS0;
    ut = `P_K * tk / `P_Q;
    dt = tk - t0;
    supply = V(VDD, VSS);

    // DAC CODE
    code = 32 * 0.5 * (1 + tanh((V(D5, VSS) - threshold * supply) / 0.02))
         + 16 * 0.5 * (1 + tanh((V(D4, VSS) - threshold * supply) / 0.02))
         + 8 * 0.5 * (1 + tanh((V(D3, VSS) - threshold * supply) / 0.02))
         + 4 * 0.5 * (1 + tanh((V(D2, VSS) - threshold * supply) / 0.02))
         + 2 * 0.5 * (1 + tanh((V(D1, VSS) - threshold * supply) / 0.02))
         + 0.5 * (1 + tanh((V(D0, VSS) - threshold * supply) / 0.02));
    cal = 0.5 * (1 + tanh((V(CAL, VSS) - threshold * supply) / 0.02));

    // INPUT ERROR
    // While CAL is high the half-step cell is on, so the search keeps the nearest code.
    slope = step * (1 + step_tc * dt);
    error = vos + vos_tc * dt + slope * (code - 32);
    error_cal = error - 0.5 * slope * cal;

    // PTAT, CTAT AND NONLINEAR TERMS
    // VR1 = dVGS(I) - error, with I = VR1/R1. The pair is in moderate inversion, so its
    // VGS difference falls as the current rises, and a few fixed-point steps solve it.
    // The pnp and M8 were fitted on the PTAT current at code 32 and follow that current.
    dvgs_zero = (n0 + n1 * dt + n2 * dt * dt) * ut * ln(8);
    vr1_zero = dvgs_zero - vos - vos_tc * dt;
    vr1 = vr1_zero - (error - vos - vos_tc * dt);
    for (iteration = 0; iteration < 6; iteration = iteration + 1)
      vr1 = dvgs_zero + (dvgs_slope + dvgs_slope_tc * dt) * ln(max(vr1, 0.1 * vr1_zero) / vr1_zero) - error;
    ratio = vr1 / vr1_zero;
    bias_shift = ut * ln(ratio);
    veb = vg0 - (vg0 - veb0) * tk / t0 - eta_eb * ut * ln(tk / t0) + n_eb * bias_shift;
    vgs8 = vx0 - (vx0 - vgs0) * tk / t0 - eta_gs * ut * ln(tk / t0) + n8 * bias_shift;
    target = w_ctat * (1 + w_ctat_tc1 * dt + w_ctat_tc2 * dt * dt) * veb
           + w_nl * (1 + w_nl_tc1 * dt + w_nl_tc2 * dt * dt) * vgs8
           + w_ptat * (1 + w_ptat_tc1 * dt + w_ptat_tc2 * dt * dt) * vr1;

    // OUTPUTS
    // C1 holds the loop while CAL is high, so VREF keeps its value.
    I(hold, VSS) <+ node_cap * ((V(hold, VSS) - target) * (1 - cal) / tau_loop + ddt(V(hold, VSS)))
                  + 1e-18 * V(hold, VSS);
    V(VREF, VSS) <+ V(hold, VSS);
    I(SIGN, VSS) <+ node_cap * ((V(SIGN, VSS) - supply * 0.5 * (1 - tanh(error_cal / sense_width))) / tau_sign
                  + ddt(V(SIGN, VSS)));
  end
endmodule
