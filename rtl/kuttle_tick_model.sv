// Real-number model of the frequency-locked clock, updated once every CLK half period.
`timescale 1ns/1ps

module kuttle_tick_model #(
  // Defaults are the fit at tt from the model bench (signoff sim model, 25 December).

  // TRIMMED RESISTOR
  parameter real R0_OHM   = 699.03e3,   // code 0 at 27 C
  parameter real RLSB_OHM = 6.0195e3,   // one code at 27 C
  parameter real R_TC1    = -7.853e-5,  // per K
  parameter real R_TC2    = 1.336e-6,   // per K^2

  // MP1 AND MP2
  parameter real BETA_A   = 3.940e-6,   // A/V^2 at 27 C
  parameter real BETA_EXP = -1.161,     // BETA follows (T / 300.15 K)^BETA_EXP
  parameter real VT_V     = 0.3284,     // at 27 C
  parameter real VT_TC    = -6.21e-4,   // V/K
  parameter real VT_TC2   = -1.21e-6,   // V/K^2

  // CONVERTER AND FILTER
  parameter real CS_F     = 1.0391e-12, // effective Cs at 27 C
  parameter real CS_TC1   = -7.88e-5,
  parameter real CS_TC2   = 2.41e-6,
  // C_B, Cc and the start-up aid are the schematic's values, not fitted
  parameter real CB_F     = 6.9e-12,

  // COMPARATOR
  parameter real KM       = 0.239,      // copy ratio of both stacks
  parameter real RHO      = 0.9920,     // I_OUT / I_BIAS at balance, 27 C
  parameter real RHO_TC1  = -6.49e-5,
  parameter real RHO_TC2  = 1.65e-6,
  parameter real CC_F     = 10.0e-12,

  // VCO
  parameter real KV_HZ    = 9.377e6,    // per volt of source-gate voltage, 27 C
  parameter real KV_TC    = -1.83e-3,
  parameter real VSGX_V   = 0.4133,     // where the ring stops, 27 C
  parameter real VSGX_TC  = -3.32e-4,
  parameter real KSUP     = 0.504,      // relative speed-up per volt of supply below 1.2 V
  parameter real FMAX_HZ  = 2.80e6,

  // START-UP AID
  parameter real VDD_ON   = 0.6,        // the ring runs above this supply
  parameter real V_PULL   = 0.45,       // VCTRL while the aid holds it
  parameter int  RELEASE  = 8           // CLK periods until the aid lets go
) (
  input  logic [5:0] TRIM,
  input  real        VDD,
  input  real        TEMP,
  output logic       CLK
);

  localparam real STEP_NS = 50.0;       // largest integration step

  real i_bias;                          // through MP1 and R
  real v_r;                             // MP1 drain
  real vsg_nc;                          // MP2, held by C_B
  real vsg_ctrl;                        // VDD - VCTRL, held by Cc
  real vctrl;
  real i_out;
  real f_hz;
  real half_ns;
  bit  armed;
  int  cycles;

  // BLOCK EQUATIONS
  function automatic real dt(input real temp);
    return temp - 27.0;
  endfunction

  function automatic real resistance(input logic [5:0] code, input real temp);
    return (R0_OHM + code * RLSB_OHM) * (1.0 + R_TC1 * dt(temp) + R_TC2 * dt(temp) ** 2);
  endfunction

  function automatic real beta(input real temp);
    return BETA_A * ((temp + 273.15) / 300.15) ** BETA_EXP;
  endfunction

  function automatic real vt(input real temp);
    return VT_V + VT_TC * dt(temp) + VT_TC2 * dt(temp) ** 2;
  endfunction

  function automatic real rho(input real temp);
    return RHO * (1.0 + RHO_TC1 * dt(temp) + RHO_TC2 * dt(temp) ** 2);
  endfunction

  function automatic real diode_current(input real vsg, input real temp);
    real overdrive;
    overdrive = vsg - vt(temp);
    return overdrive > 0.0 ? beta(temp) * overdrive ** 2 : 0.0;
  endfunction

  // I = BETA (VSG - VT)^2 = (VDD - VSG) / R, solved for the overdrive
  function automatic real bias_overdrive(input real vdd, input real r, input real temp);
    real b, headroom;
    b        = beta(temp);
    headroom = vdd - vt(temp);
    if (headroom <= 0.0) return 0.0;
    return (-1.0 / r + $sqrt(1.0 / (r * r) + 4.0 * b * headroom / r)) / (2.0 * b);
  endfunction

  function automatic real cs(input real temp);
    return CS_F * (1.0 + CS_TC1 * dt(temp) + CS_TC2 * dt(temp) ** 2);
  endfunction

  function automatic real vco_hz(input real vsg, input real vdd, input real temp);
    real f;
    f = KV_HZ * (1.0 + KV_TC * dt(temp)) * (vsg - (VSGX_V + VSGX_TC * dt(temp)))
        * (1.0 + KSUP * (1.2 - vdd));
    if (f < 0.0) f = 0.0;
    if (f > FMAX_HZ) f = FMAX_HZ;
    return f;
  endfunction

  // LOOP STATE OVER ONE INTERVAL
  // C_B between NC and VDD: C_B dVSG_NC/dt = f Cs V(NC) - I_MP2
  // Cc between VCTRL and VDD: Cc dVCTRL/dt = KM (I_MP2 - RHO I_BIAS)
  task automatic advance(input real span_ns);
    real left, h, r, overdrive, i_mp2, i_cmp;
    left = span_ns;
    while (left > 0.0) begin
      h = left < STEP_NS ? left : STEP_NS;
      r = resistance(TRIM, TEMP);
      overdrive = bias_overdrive(VDD, r, TEMP);
      i_bias    = beta(TEMP) * overdrive ** 2;
      v_r       = VDD - vt(TEMP) - overdrive;

      i_out    = f_hz * cs(TEMP) * (VDD - vsg_nc);
      i_mp2    = diode_current(vsg_nc, TEMP);
      vsg_nc  += (i_out - i_mp2) / CB_F * h * 1e-9;
      if (vsg_nc < 0.0) vsg_nc = 0.0;
      if (vsg_nc > VDD) vsg_nc = VDD;

      i_cmp     = KM * (i_mp2 - rho(TEMP) * i_bias);
      vsg_ctrl -= i_cmp / CC_F * h * 1e-9;
      if (armed && vsg_ctrl < VDD - V_PULL) vsg_ctrl = VDD - V_PULL;
      if (vsg_ctrl < 0.0) vsg_ctrl = 0.0;
      if (vsg_ctrl > VDD) vsg_ctrl = VDD;
      vctrl = VDD - vsg_ctrl;

      left -= h;
    end
  endtask

  // CLOCK
  // A dead supply discharges nothing: Cc and C_B hold VCTRL and NC at VDD through the ramp,
  // so the ring stands still until the start-up aid pulls VCTRL down.
  task automatic dead_supply();
    CLK      = 1'b0;
    armed    = 1'b1;
    cycles   = 0;
    vsg_nc   = 0.0;
    vsg_ctrl = 0.0;
    vctrl    = VDD;
    f_hz     = 0.0;
  endtask

  initial begin
    dead_supply();
    forever begin
      if (VDD < VDD_ON) begin
        dead_supply();
        #(STEP_NS);
      end else begin
        f_hz = vco_hz(vsg_ctrl, VDD, TEMP);
        if (f_hz <= 0.0) begin
          advance(STEP_NS);
          #(STEP_NS);
        end else begin
          half_ns = 0.5e9 / f_hz;
          advance(half_ns);
          #(half_ns);
          CLK = ~CLK;
          if (CLK && armed && ++cycles >= RELEASE) armed = 1'b0;
        end
      end
    end
  end

endmodule
