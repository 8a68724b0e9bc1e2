// LC VCO behavioural model

`include "disciplines.vams"
`include "constants.vams"

module lcvco(vdd, vss, iref, en, vcont, trim3, trim2, trim1, trim0, outp, outn);
  inout vdd, vss;
  input iref, en, vcont, trim3, trim2, trim1, trim0;
  output outp, outn;
  electrical vdd, vss, iref, en, vcont, trim3, trim2, trim1, trim0, outp, outn;
  electrical phase;

  // coil, per side
  parameter real l_coil = 2e-9 from (0:inf);
  parameter real c_coil = 100e-15 from [0:inf);
  parameter real g_coil = 1/314.0 from [0:inf);

  // core: pair with its tail, buffer input and tank bus
  parameter real a_ref = 0.6 from (0:inf);
  parameter real dc_core = 0;
  parameter real i_tail = 1.6e-3 from [0:inf);
  parameter real eta = 0.8 from [0:inf);

  // fractional frequency shift from the harmonic currents
  parameter real harmonic = 0 from (-0.1:0.1);

  // core and varactor per side against vcont at amplitude a_ref, a uniform grid from vc_start
  parameter real vc_start = 0.0;
  parameter real vc_step = 0.1 from (0:inf);
  parameter real c_core0 = 200e-15, c_core1 = 200e-15, c_core2 = 200e-15, c_core3 = 200e-15,
                 c_core4 = 200e-15, c_core5 = 200e-15, c_core6 = 200e-15, c_core7 = 200e-15,
                 c_core8 = 200e-15, c_core9 = 200e-15, c_core10 = 200e-15, c_core11 = 200e-15,
                 c_core12 = 200e-15;
  parameter real c_var0 = 500e-15, c_var1 = 500e-15, c_var2 = 500e-15, c_var3 = 500e-15,
                 c_var4 = 500e-15, c_var5 = 500e-15, c_var6 = 500e-15, c_var7 = 500e-15,
                 c_var8 = 500e-15, c_var9 = 500e-15, c_var10 = 500e-15, c_var11 = 500e-15,
                 c_var12 = 500e-15;
  parameter real g_var0 = 0, g_var1 = 0, g_var2 = 0, g_var3 = 0, g_var4 = 0, g_var5 = 0,
                 g_var6 = 0, g_var7 = 0, g_var8 = 0, g_var9 = 0, g_var10 = 0, g_var11 = 0,
                 g_var12 = 0;
  parameter real dc_var0 = 0, dc_var1 = 0, dc_var2 = 0, dc_var3 = 0, dc_var4 = 0, dc_var5 = 0,
                 dc_var6 = 0, dc_var7 = 0, dc_var8 = 0, dc_var9 = 0, dc_var10 = 0, dc_var11 = 0,
                 dc_var12 = 0;

  // bank per side against code, centring capacitor included
  parameter real c_bank0 = 800e-15, c_bank1 = 800e-15, c_bank2 = 800e-15, c_bank3 = 800e-15,
                 c_bank4 = 800e-15, c_bank5 = 800e-15, c_bank6 = 800e-15, c_bank7 = 800e-15,
                 c_bank8 = 800e-15, c_bank9 = 800e-15, c_bank10 = 800e-15, c_bank11 = 800e-15,
                 c_bank12 = 800e-15, c_bank13 = 800e-15, c_bank14 = 800e-15, c_bank15 = 800e-15;
  parameter real g_bank0 = 0, g_bank1 = 0, g_bank2 = 0, g_bank3 = 0, g_bank4 = 0, g_bank5 = 0,
                 g_bank6 = 0, g_bank7 = 0, g_bank8 = 0, g_bank9 = 0, g_bank10 = 0, g_bank11 = 0,
                 g_bank12 = 0, g_bank13 = 0, g_bank14 = 0, g_bank15 = 0;

  // pins
  parameter real out_drop = 0.3 from [0:inf);
  parameter real out_swing = 0.4 from [0:inf);
  parameter real r_iref = 3e3 from (0:inf);
  parameter real i_supply = 2.5e-3 from [0:inf);

  (* desc = "oscillation frequency", units = "Hz" *) real freq;
  (* desc = "differential tank amplitude, peak", units = "V" *) real amplitude;
  (* desc = "tank capacitance per side", units = "F" *) real c_tank;
  (* desc = "band code read from the trim pins" *) integer code;

  real s, c_core, c_var, g_var, dc_var, c_bank, g_bank, g_loss, enable, threshold, start;

  // Catmull-Rom interpolation kernel on a uniform grid
  analog function real keys;
    input x;
    real x, a;
    begin
      a = abs(x);
      if (a <= 1.0)
        keys = (1.5*a - 2.5)*a*a + 1.0;
      else if (a < 2.0)
        keys = ((-0.5*a + 2.5)*a - 4.0)*a + 2.0;
      else
        keys = 0.0;
    end
  endfunction

  analog begin
    threshold = 0.5*V(vdd, vss);

    // read the band code
    code = 0;
    if (V(trim0, vss) > threshold) code = code + 1;
    if (V(trim1, vss) > threshold) code = code + 2;
    if (V(trim2, vss) > threshold) code = code + 4;
    if (V(trim3, vss) > threshold) code = code + 8;
    case (code)
      0: begin c_bank = c_bank0; g_bank = g_bank0; end
      1: begin c_bank = c_bank1; g_bank = g_bank1; end
      2: begin c_bank = c_bank2; g_bank = g_bank2; end
      3: begin c_bank = c_bank3; g_bank = g_bank3; end
      4: begin c_bank = c_bank4; g_bank = g_bank4; end
      5: begin c_bank = c_bank5; g_bank = g_bank5; end
      6: begin c_bank = c_bank6; g_bank = g_bank6; end
      7: begin c_bank = c_bank7; g_bank = g_bank7; end
      8: begin c_bank = c_bank8; g_bank = g_bank8; end
      9: begin c_bank = c_bank9; g_bank = g_bank9; end
      10: begin c_bank = c_bank10; g_bank = g_bank10; end
      11: begin c_bank = c_bank11; g_bank = g_bank11; end
      12: begin c_bank = c_bank12; g_bank = g_bank12; end
      13: begin c_bank = c_bank13; g_bank = g_bank13; end
      14: begin c_bank = c_bank14; g_bank = g_bank14; end
      default: begin c_bank = c_bank15; g_bank = g_bank15; end
    endcase

    // interpolate the tables against vcont, held at their ends
    s = min(max((V(vcont, vss) - vc_start)/vc_step, 0.0), 12.0);
    c_core = (2*c_core0 - c_core1)*keys(s + 1)
      + c_core0*keys(s) + c_core1*keys(s - 1) + c_core2*keys(s - 2) + c_core3*keys(s - 3)
      + c_core4*keys(s - 4) + c_core5*keys(s - 5) + c_core6*keys(s - 6) + c_core7*keys(s - 7)
      + c_core8*keys(s - 8) + c_core9*keys(s - 9) + c_core10*keys(s - 10) + c_core11*keys(s - 11)
      + c_core12*keys(s - 12) + (2*c_core12 - c_core11)*keys(s - 13);
    c_var = (2*c_var0 - c_var1)*keys(s + 1)
      + c_var0*keys(s) + c_var1*keys(s - 1) + c_var2*keys(s - 2) + c_var3*keys(s - 3)
      + c_var4*keys(s - 4) + c_var5*keys(s - 5) + c_var6*keys(s - 6) + c_var7*keys(s - 7)
      + c_var8*keys(s - 8) + c_var9*keys(s - 9) + c_var10*keys(s - 10) + c_var11*keys(s - 11)
      + c_var12*keys(s - 12) + (2*c_var12 - c_var11)*keys(s - 13);
    g_var = (2*g_var0 - g_var1)*keys(s + 1)
      + g_var0*keys(s) + g_var1*keys(s - 1) + g_var2*keys(s - 2) + g_var3*keys(s - 3)
      + g_var4*keys(s - 4) + g_var5*keys(s - 5) + g_var6*keys(s - 6) + g_var7*keys(s - 7)
      + g_var8*keys(s - 8) + g_var9*keys(s - 9) + g_var10*keys(s - 10) + g_var11*keys(s - 11)
      + g_var12*keys(s - 12) + (2*g_var12 - g_var11)*keys(s - 13);
    dc_var = (2*dc_var0 - dc_var1)*keys(s + 1)
      + dc_var0*keys(s) + dc_var1*keys(s - 1) + dc_var2*keys(s - 2) + dc_var3*keys(s - 3)
      + dc_var4*keys(s - 4) + dc_var5*keys(s - 5) + dc_var6*keys(s - 6) + dc_var7*keys(s - 7)
      + dc_var8*keys(s - 8) + dc_var9*keys(s - 9) + dc_var10*keys(s - 10) + dc_var11*keys(s - 11)
      + dc_var12*keys(s - 12) + (2*dc_var12 - dc_var11)*keys(s - 13);

    // current-limited amplitude on the loaded tank
    g_loss = g_coil + g_var + g_bank;
    amplitude = 4/`M_PI*eta*i_tail/g_loss;
    enable = 0.5*(1 + tanh((V(en, vss) - threshold)/25e-3));

    // resonance of the coil with the tank, the core and varactor taken at that amplitude
    c_tank = c_coil + c_core + c_var + c_bank + (amplitude - a_ref)*(dc_core + dc_var);
    freq = (1 + harmonic)/(2*`M_PI*sqrt(l_coil*c_tank));

    // integrate phase in cycles; the source is held at zero for the operating point
    start = min(1.0, $abstime/1e-12);
    I(phase) <+ 1e-12*V(phase) + ddt(1e-12*V(phase)) - 1e-12*freq*start;

    // buffered outputs, reference input and supply
    V(outp, vss) <+ V(vdd, vss) - enable*out_drop + enable*0.5*out_swing*sin(2*`M_PI*V(phase));
    V(outn, vss) <+ V(vdd, vss) - enable*out_drop - enable*0.5*out_swing*sin(2*`M_PI*V(phase));
    I(iref, vss) <+ V(iref, vss)/r_iref;
    I(vdd, vss) <+ enable*i_supply;
  end
endmodule
