// -----------------------------------------------------------------------------
// tb_trabim_model.sv   self-checking bench of the Trabim model
// -----------------------------------------------------------------------------
// +mode=conversion|twotone|sweep|lo_sweep|selftest  +params=FILE  [+out=CSV]
// Prints "name = number" lines; a selftest prints PASS or FAIL a check and
// ends with $fatal if any fails. Sources as the transistor benches have them:
// RF EMF sin() from a 100 ohm source, LO the 2.42 GHz trapezoid of
// benches/lo_source.spice (starts at its mean, rising, 30 ps edges). Every
// figure is a single-bin DFT over one common period after settling, phases
// referred to t = 0.

`timescale 1ps/1fs

module tb_trabim_model;

// ---- conditions -------------------------------------------------------------
localparam real PI       = 3.14159265358979;
localparam real DT       = 1.0e-12;      // s, step
localparam real F_RF     = 2.44e9;       // Hz, tone 1
localparam real F_RF2    = 2.45e9;       // Hz, tone 2
localparam real F_LO     = 2.42e9;       // Hz
localparam real T_EDGE   = 30.0e-12;     // s, LO edge
localparam real P_CONV   = -40.0;        // dBm, conversion level
localparam real P_TT_LO  = -34.0;        // dBm a tone, intercept read here
localparam real P_TT_HI  = -28.0;        // dBm a tone, slope
localparam int  N_CONV   = 50000;        // 50 ns, 20 MHz period
localparam int  N_TT     = 100000;       // 100 ns, 10 MHz period
localparam int  N_PTS    = 200;          // sweep points at most

// ---- limits of the self-test ------------------------------------------------
localparam real TOL_GAIN_DB   = 0.2;     // (a), dB
localparam real MIN_IIP3_DBM  = 10.0;    // (b), a3 = 0, clip and limit away
localparam real MIN_LIM_SLOPE = 4.0;     // (b2), dB/dB, a3 = 0
localparam real MIN_P1DB_DB   = 2.0;     // (c), i_sw halved
localparam real TOL_PHASE     = 5.0;     // (d), degrees off 180

// ---- model ------------------------------------------------------------------
logic   clk      = 1'b0;
real    v_rf     = 0.0;
real    v_lo     = 0.0;
real    v_if, i_dd;
real    e1       = 0.0;                  // V, EMF peak, tone 1
real    e2       = 0.0;                  // V, EMF peak, tone 2
real    a_lo_src = 0.4;                  // V, LO peak a side
real    lo_pol   = 1.0;                  // -1 swaps the LO phases
real    lo_amp;                          // V, LO peak, differential
real    n        = 0.0;                  // steps run, real for speed

assign  lo_amp   = lo_pol * 2.0 * a_lo_src;

trabim_model #(.T_STEP(DT)) dut (.clk(clk), .v_rf(v_rf), .v_lo(v_lo), .v_if(v_if), .i_dd(i_dd));

// ---- sources ----------------------------------------------------------------
function automatic real emf(input real p_dbm);
  emf = $sqrt(8.0 * 100.0 * 1.0e-3 * 10.0**(p_dbm / 10.0));
endfunction

// LO phase in turns, advanced a step; trapezoid rising through 0 at t = 0
localparam real LO_TURN = F_LO * DT;               // turns a step
localparam real LO_EDGE = F_LO * T_EDGE / 2.0;     // half an edge, turns
real lo_ph = 0.0;

// ---- stepping and single-bin DFT --------------------------------------------
real bin_f  [4];                          // Hz; 1 or 4 bins
real bin_a  [4];                          // V, peak
real bin_ph [4];                          // degrees

// n_run steps: sources at t = n DT, the model's clock edge, the DFT of the
// first nb bins over these steps. Bins unrolled: Icarus reads array elements
// in a loop at a third of its speed.
task automatic run(input int n_run, input int nb);
  real t, d, w0, w1, w2, w3, c0, c1, c2, c3, s0, s1, s2, s3;
  w0 = 2.0 * PI * bin_f[0];  c0 = 0.0;  s0 = 0.0;
  w1 = 2.0 * PI * bin_f[1];  c1 = 0.0;  s1 = 0.0;
  w2 = 2.0 * PI * bin_f[2];  c2 = 0.0;  s2 = 0.0;
  w3 = 2.0 * PI * bin_f[3];  c3 = 0.0;  s3 = 0.0;
  repeat (n_run) begin
    t     = n * DT;
    v_rf  = e1 * $sin(2.0 * PI * F_RF * t);
    if (e2 != 0.0) v_rf = v_rf + e2 * $sin(2.0 * PI * F_RF2 * t);
    // distance to the nearer crossing, in turns
    d     = (lo_ph < 0.25) ? lo_ph : (lo_ph < 0.75) ? 0.5 - lo_ph : lo_ph - 1.0;
    v_lo  = lo_amp * ((d > LO_EDGE) ? 1.0 : (d < -LO_EDGE) ? -1.0 : d / LO_EDGE);
    #0.5 clk = 1'b1;
    #0.5 clk = 1'b0;
    if (nb > 0) begin
      c0 = c0 + v_if * $cos(w0 * t);
      s0 = s0 + v_if * $sin(w0 * t);
      if (nb > 1) begin
        c1 = c1 + v_if * $cos(w1 * t);
        s1 = s1 + v_if * $sin(w1 * t);
        c2 = c2 + v_if * $cos(w2 * t);
        s2 = s2 + v_if * $sin(w2 * t);
        c3 = c3 + v_if * $cos(w3 * t);
        s3 = s3 + v_if * $sin(w3 * t);
      end
    end
    n     = n + 1.0;
    lo_ph = lo_ph + LO_TURN;
    if (lo_ph >= 1.0) lo_ph = lo_ph - 1.0;
  end
  bin_a[0]  = 2.0 / n_run * $sqrt(c0 * c0 + s0 * s0);
  bin_a[1]  = 2.0 / n_run * $sqrt(c1 * c1 + s1 * s1);
  bin_a[2]  = 2.0 / n_run * $sqrt(c2 * c2 + s2 * s2);
  bin_a[3]  = 2.0 / n_run * $sqrt(c3 * c3 + s3 * s3);
  bin_ph[0] = $atan2(-s0, c0) * 180.0 / PI;
  bin_ph[1] = $atan2(-s1, c1) * 180.0 / PI;
  bin_ph[2] = $atan2(-s2, c2) * 180.0 / PI;
  bin_ph[3] = $atan2(-s3, c3) * 180.0 / PI;
endtask

// at least t_min and n_tau load time constants
task automatic settle(input real t_min, input real n_tau);
  int n_set;
  n_set = int'(n_tau * dut.rl * dut.cl / DT);
  if (n_set < int'(t_min / DT)) n_set = int'(t_min / DT);
  run(n_set, 0);
endtask

// ---- figures ----------------------------------------------------------------
// conversion gain over the gates at one level, its phasor in bin 0; a short
// settle after a small step of level
task automatic convert(input real p_dbm, input bit short, output real cg_db);
  e1 = emf(p_dbm);
  e2 = 0.0;
  if (short) settle(3.0e-9, 6.0);
  else       settle(10.0e-9, 12.0);
  bin_f[0] = F_RF - F_LO;
  run(N_CONV, 1);
  cg_db = 20.0 * $log10(bin_a[0] / (dut.k_in * e1));
endtask

// two tones at one or two levels, as benches/twotone.sp reads them; the
// slope needs both
real pf [2], pim [2];

task automatic twotone(input int n_lvl, output real iip3_dbm, output real im3_slope);
  for (int k = 0; k < n_lvl; k++) begin
    e1 = emf(k == 0 ? P_TT_LO : P_TT_HI);
    e2 = e1;
    settle(10.0e-9, 12.0);
    bin_f[0] = 2.0 * F_RF - F_RF2 - F_LO;  // 10 MHz, IM3
    bin_f[1] = F_RF - F_LO;                // 20 MHz
    bin_f[2] = F_RF2 - F_LO;               // 30 MHz
    bin_f[3] = 2.0 * F_RF2 - F_RF - F_LO;  // 40 MHz, IM3
    run(N_TT, 4);
    pf[k]  = 10.0 * $log10((bin_a[1]**2 + bin_a[2]**2) / 2.0);
    pim[k] = 10.0 * $log10((bin_a[0]**2 + bin_a[3]**2) / 2.0);
  end
  iip3_dbm  = P_TT_LO - (pim[0] - pf[0]) / 2.0;
  im3_slope = (n_lvl == 2) ? (pim[1] - pim[0]) / (P_TT_HI - P_TT_LO) : 0.0;
endtask

// gain against level from P_CONV in 1 dB steps, 0.25 dB past 0.5 dB of
// drop; coarse: 2 dB while the drop is under 0.2 dB (the self-test's)
real sw_pin [N_PTS], sw_cg [N_PTS];
int  sw_n;

task automatic sweep(input bit coarse, output real p1db_dbm, output bit found);
  real p, g, drop;
  found = 1'b0;
  p     = P_CONV;
  sw_n  = 0;
  drop  = 0.0;
  while (drop <= 1.0 && p <= 0.0 && sw_n < N_PTS) begin
    convert(p, sw_n > 0, g);
    sw_pin[sw_n] = p;
    sw_cg[sw_n]  = g;
    drop = sw_cg[0] - g;
    sw_n++;
    p = p + ((drop > 0.5) ? 0.25 : (coarse && drop < 0.2) ? 2.0 : 1.0);
  end
  p1db_dbm = 0.0;
  if (drop > 1.0) begin
    found    = 1'b1;
    p1db_dbm = sw_pin[sw_n-2] + (1.0 - (sw_cg[0] - sw_cg[sw_n-2]))
             * (sw_pin[sw_n-1] - sw_pin[sw_n-2]) / (sw_cg[sw_n-2] - sw_cg[sw_n-1]);
  end
endtask

// ---- reference --------------------------------------------------------------
// (2/pi) c a1 |Z_L| a_buf from the model's parameters, c interpolated here
function automatic real gain_ref_db(input real f_if);
  real x, c, zl;
  int  k;
  x  = (dut.a_lo - 0.2) / 0.1;
  k  = int'($floor(x));
  if (k < 0) k = 0;
  if (k > 3) k = 3;
  c  = dut.c_tab[k] + (x - k) * (dut.c_tab[k+1] - dut.c_tab[k]);
  zl = dut.rl / $sqrt(1.0 + (2.0 * PI * f_if * dut.rl * dut.cl)**2);
  gain_ref_db = 20.0 * $log10(2.0 / PI * c * dut.a1 * zl * dut.a_buf);
endfunction

// ---- modes ------------------------------------------------------------------
string mode, params, out;
int    n_fail = 0;
int    fd;

task automatic verdict(input bit ok, input string what);
  $display("%s %s", ok ? "PASS" : "FAIL", what);
  if (!ok) n_fail++;
endtask

// a figure as "name = number"; one that is not finite ends the run
task automatic show(input string name, input real x);
  if (!(x == x && x - x == 0.0)) $fatal(1, "tb: %s is not finite (%g)", name, x);
  $display("%s = %.6g", name, x);
endtask

task automatic open_out();
  fd = 0;
  if (out != "") begin
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb: cannot write %s", out);
  end
endtask

task automatic mode_conversion();
  real cg;
  convert(P_CONV, 1'b0, cg);
  show("pin_dbm", P_CONV);
  show("v_gate_pk", dut.k_in * emf(P_CONV));
  show("v_if_pk", bin_a[0]);
  show("cg_db", cg);
  show("cg_phase_deg", bin_ph[0]);
  show("i_dd_ma", i_dd * 1.0e3);
  show("power_mw", dut.vdd * i_dd * 1.0e3);
endtask

task automatic mode_twotone();
  real iip3, slope;
  twotone(2, iip3, slope);
  show("im3_dbc", pim[0] - pf[0]);
  show("im3_hi_dbc", pim[1] - pf[1]);
  show("tone_slope", (pf[1] - pf[0]) / (P_TT_HI - P_TT_LO));
  show("im3_slope", slope);
  show("iip3_hi_dbm", P_TT_HI - (pim[1] - pf[1]) / 2.0);
  show("iip3_dbm", iip3);
endtask

task automatic mode_sweep();
  real p1db;
  bit  found;
  sweep(1'b0, p1db, found);
  open_out();
  if (fd != 0) $fwrite(fd, "pin_dbm,cg_db\n");
  for (int k = 0; k < sw_n; k++) begin
    show($sformatf("pin_dbm_%0d", k), sw_pin[k]);
    show($sformatf("cg_db_%0d", k), sw_cg[k]);
    if (fd != 0) $fwrite(fd, "%.2f,%.4f\n", sw_pin[k], sw_cg[k]);
  end
  if (fd != 0) $fclose(fd);
  if (!found) $fatal(1, "tb: gain not 1 dB down by 0 dBm, no p1db");
  show("p1db_dbm", p1db);
endtask

task automatic mode_lo_sweep();
  real a0, x, cg;
  a0 = dut.a_lo;
  open_out();
  if (fd != 0) $fwrite(fd, "a_lo_v,cg_db\n");
  for (int k = 20; k <= 60; k += 5) begin
    x = k / 100.0;
    dut.set("a_lo", x);
    a_lo_src = x;
    convert(P_CONV, 1'b0, cg);
    show($sformatf("cg_db_alo_0p%02d", k), cg);
    if (fd != 0) $fwrite(fd, "%.2f,%.4f\n", x, cg);
  end
  if (fd != 0) $fclose(fd);
  dut.set("a_lo", a0);
  a_lo_src = a0;
endtask

task automatic mode_selftest();
  real cg, ph, ref_db, cg2, ph2, dph;
  real a3_0, i_sw_0, v_lim_0, iip3, slope, p1, p2;
  bit  f1, f2;
  a3_0    = dut.a3;
  i_sw_0  = dut.i_sw;
  v_lim_0 = dut.v_lim;
  // (a) small-signal gain
  convert(P_CONV, 1'b0, cg);
  ph     = bin_ph[0];
  ref_db = gain_ref_db(F_RF - F_LO);
  show("st_a_cg_db", cg);
  show("st_a_ref_db", ref_db);
  verdict(cg - ref_db <= TOL_GAIN_DB && ref_db - cg <= TOL_GAIN_DB,
          $sformatf("(a) small-signal gain %.4f dB against (2/pi) c a1 |Z_L| a_buf %.4f dB, error %.4f dB, limit %.1f",
                    cg, ref_db, cg - ref_db, TOL_GAIN_DB));
  // (d) LO phases swapped
  lo_pol = -1.0;
  convert(P_CONV, 1'b0, cg2);
  ph2    = bin_ph[0];
  lo_pol = 1.0;
  dph = ph2 - ph;
  while (dph > 180.0)   dph -= 360.0;
  while (dph <= -180.0) dph += 360.0;
  show("st_d_phase_deg", ph);
  show("st_d_phase_swapped_deg", ph2);
  show("st_d_rotation_deg", dph);
  verdict((dph < 0.0 ? -dph : dph) >= 180.0 - TOL_PHASE && cg2 - cg < 0.01 && cg - cg2 < 0.01,
          $sformatf("(d) LO phases swapped: IF rotated %.3f deg (180 +- %.0f), gain %.4f against %.4f dB",
                    dph, TOL_PHASE, cg2, cg));
  // (b) a3 = 0, clip and limit 1000 times away: no third order left
  dut.set("a3", 0.0);
  dut.set("i_sw", 1.0e3 * i_sw_0);
  dut.set("v_lim", 1.0e3 * v_lim_0);
  twotone(1, iip3, slope);
  show("st_b_iip3_dbm", iip3);
  show("st_b_im3_dbc", pim[0] - pf[0]);
  verdict(iip3 > MIN_IIP3_DBM,
          $sformatf("(b) IIP3 with a3 = 0, clip and limit away: %.2f dBm, above %.0f dBm (IM3 %.1f dBc)",
                    iip3, MIN_IIP3_DBM, pim[0] - pf[0]));
  // (b2) a3 = 0, clip and limit as given: the limit's product grows faster than cubic
  dut.set("i_sw", i_sw_0);
  dut.set("v_lim", v_lim_0);
  twotone(2, iip3, slope);
  dut.set("a3", a3_0);
  show("st_b2_iip3_dbm", iip3);
  show("st_b2_im3_slope", slope);
  verdict(slope > MIN_LIM_SLOPE,
          $sformatf("(b2) a3 = 0, limit as given: IM3 slope %.2f dB/dB, above %.1f (a cubic term reads 3), IIP3 %.2f dBm",
                    slope, MIN_LIM_SLOPE, iip3));
  // (c) P1dB follows the clip
  sweep(1'b1, p1, f1);
  dut.set("i_sw", i_sw_0 / 2.0);
  sweep(1'b1, p2, f2);
  dut.set("i_sw", i_sw_0);
  show("st_c_p1db_dbm", p1);
  show("st_c_p1db_half_isw_dbm", p2);
  verdict(f1 && f2 && p1 - p2 > MIN_P1DB_DB,
          $sformatf("(c) P1dB %.3f dBm, %.3f dBm with i_sw halved: %.2f dB lower, more than %.0f",
                    p1, p2, p1 - p2, MIN_P1DB_DB));
  $display("selftest_failures = %0d", n_fail);
  if (n_fail > 0) $fatal(1, "tb: %0d self-test check(s) failed", n_fail);
endtask

initial begin
  if (!$value$plusargs("mode=%s", mode))     $fatal(1, "tb: no +mode=");
  if (!$value$plusargs("params=%s", params)) $fatal(1, "tb: no +params=");
  if (!$value$plusargs("out=%s", out))       out = "";
  dut.load(params);
  a_lo_src = dut.a_lo;
  if      (mode == "conversion") mode_conversion();
  else if (mode == "twotone")    mode_twotone();
  else if (mode == "sweep")      mode_sweep();
  else if (mode == "lo_sweep")   mode_lo_sweep();
  else if (mode == "selftest")   mode_selftest();
  else $fatal(1, "tb: unknown mode %s", mode);
  $finish(0);
end

endmodule
