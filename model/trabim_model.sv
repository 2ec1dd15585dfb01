// -----------------------------------------------------------------------------
// trabim_model.sv   Trabim mixer, real-number model at 1 ps
// -----------------------------------------------------------------------------
// One rising clock edge is one step of T_STEP; inputs are read at the edge
// and the outputs follow it. Equations in the order of the signal:
//
//   v_g  = k_in v_rf                           gate voltage
//   i    = a1 v_g + a3 v_g^3                   pair current
//   i_p  = min(max(i_sw + i/2, 0), 2 i_sw)     starvation, side P
//   i_n  = 2 i_sw - i_p                        side N
//   i_c  = c(a_lo) sgn(v_lo) (i_p - i_n)       commutation, sgn over a step
//   v_l  = i_c Z_L,  Z_L = rl / (1 + s rl cl)  load, one pole
//   v_o  = v_l / (1 + |v_l/v_lim|^p)^(1/p)     output limit
//   v_if = a_buf v_o                           buffer
//
// Differential convention. A differential current is the difference of the
// two side currents (i = i_P - i_N, each side carries its share +-i/2); a
// differential voltage is OP - ON. rl and cl are per side, each side to AC
// ground, so v_l = i_c Z_L exactly: a capacitor C across OP and ON counts as
// 2 C in cl, and the differential impedance is 2 Z_L. The small-signal gain
// is therefore |v_if / v_g| = (2/pi) c a1 |Z_L(f_IF)| a_buf: a +-1 square
// wave has 4/pi of fundamental, and half of it lands at the difference.
// The load's inversion is not carried: v_l is positive for positive i_c. The
// circuit's sign depends on pin naming; only |CG| is compared.
// c holds everything the hard sign leaves out: finite LO edges and the X-node
// pole at 2.44 GHz, so there is no separate pole at X.
// The limiter has no small-signal cubic term: its first correction is of
// order p + 1, so the IIP3 stays that of a3. It is not nothing: at p = 6 and
// 0.45 V with 13 dB of gain it reads +8 dBm at -34 dBm a tone when a3 = 0.
//
// Parameters come from a text file through task load(path), one "name value"
// a line, SI units, "#" comments; every name below must be given once, and
// any fault ends the run with $fatal. Task set(name, value) changes one later.
// What a bench measures for each:
//   k_in     |V(GP) - V(GN)| / |EMF| at 2.44 GHz, EMF of the 100 ohm source
//   a1, a3   odd fit of I(OP) - I(ON) against V(GP) - V(GN), switches steered
//   i_sw     DC current of one switch pair, (1 - b) I_D
//   c_02..06 (pi/2) |I(OP) - I(ON)| at 20 MHz / (a1 |V(GP) - V(GN)|), core with
//            OP and ON held, small RF, LO source alo = 0.2 .. 0.6 V
//   a_lo     LO source open-circuit peak a side (alo of lo_source.spice)
//   rl, cl   from Z(OP, ON) = 2 rl / (1 + s rl cl), VDD at AC ground
//   v_lim, p fitted to the mixer's compression with a3 and the clip in place;
//            v_lim is the peak that OP - ON tends to
//   a_buf    (IFP - IFN) / (OP - ON) at 20 MHz into 1 pF || 10 kohm
//   i_dd     mean supply current, LO running; vdd the supply

`timescale 1ps/1fs

module trabim_model #(
  parameter real T_STEP = 1.0e-12         // s, a clock period
) (
  input  logic clk,                       // one step a rising edge
  input  real  v_rf,                      // V, source EMF, differential
  input  real  v_lo,                      // V, LO wave; its sign commutes
  output real  v_if,                      // V, IF at the load, differential
  output real  i_dd                       // A, supply current
);

// ---- parameters -------------------------------------------------------------
typedef enum int {
  K_IN, A1, A3, I_SW,
  C_02, C_03, C_04, C_05, C_06, A_LO,
  RL, CL, V_LIM, P, A_BUF, I_DD, VDD,
  NPAR
} par_t;

function automatic string name_of(input int i);
  case (i)
    K_IN:    name_of = "k_in";            // v_gate / v_emf at 2.44 GHz
    A1:      name_of = "a1";              // S, differential
    A3:      name_of = "a3";              // A/V^3, differential
    I_SW:    name_of = "i_sw";            // A, switch current a side
    C_02:    name_of = "c_02";            // switching factor at a_lo 0.2 V
    C_03:    name_of = "c_03";            //   0.3 V
    C_04:    name_of = "c_04";            //   0.4 V
    C_05:    name_of = "c_05";            //   0.5 V
    C_06:    name_of = "c_06";            //   0.6 V
    A_LO:    name_of = "a_lo";            // V, LO source peak a side
    RL:      name_of = "rl";              // ohm, load a side
    CL:      name_of = "cl";              // F, load a side
    V_LIM:   name_of = "v_lim";           // V, limit of OP - ON
    P:       name_of = "p";               // limiter sharpness
    A_BUF:   name_of = "a_buf";           // IF / (OP - ON), coupling included
    I_DD:    name_of = "i_dd";            // A, supply current
    VDD:     name_of = "vdd";             // V, supply
    default: name_of = "";
  endcase
endfunction

real par   [NPAR];                        // values as read
bit  given [NPAR];                        // read from the file
bit  loaded = 1'b0;

real k_in, a1, a3, i_sw;
real c_tab [5];
real a_lo, rl, cl, v_lim, p, a_buf, vdd;

// ---- derived ----------------------------------------------------------------
real c;                                   // switching factor at a_lo
real e_l;                                 // load pole, decay a step

task automatic derive();
  int    k;
  real   x;
  k_in  = par[K_IN];
  a1    = par[A1];
  a3    = par[A3];
  i_sw  = par[I_SW];
  for (int j = 0; j < 5; j++) c_tab[j] = par[C_02 + j];
  a_lo  = par[A_LO];
  rl    = par[RL];
  cl    = par[CL];
  v_lim = par[V_LIM];
  p     = par[P];
  a_buf = par[A_BUF];
  i_dd  = par[I_DD];
  vdd   = par[VDD];
  if (!(k_in > 0.0))                 $fatal(1, "trabim_model: k_in %g must be > 0", k_in);
  if (!(a1 > 0.0))                   $fatal(1, "trabim_model: a1 %g must be > 0", a1);
  if (!(i_sw > 0.0))                 $fatal(1, "trabim_model: i_sw %g must be > 0", i_sw);
  if (!(a_lo >= 0.2 && a_lo <= 0.6)) $fatal(1, "trabim_model: a_lo %g outside the c table, 0.2 to 0.6 V", a_lo);
  if (!(rl > 0.0 && cl > 0.0))       $fatal(1, "trabim_model: rl %g and cl %g must be > 0", rl, cl);
  if (!(v_lim > 0.0))                $fatal(1, "trabim_model: v_lim %g must be > 0", v_lim);
  if (!(p >= 4.0))                   $fatal(1, "trabim_model: p %g must be >= 4", p);
  if (!(a_buf > 0.0))                $fatal(1, "trabim_model: a_buf %g must be > 0", a_buf);
  if (!(i_dd >= 0.0 && vdd > 0.0))   $fatal(1, "trabim_model: i_dd %g, vdd %g out of range", i_dd, vdd);
  // c, linear in the table, 0.1 V a row
  x = (a_lo - 0.2) / 0.1;
  k = int'($floor(x));
  if (k < 0) k = 0;
  if (k > 3) k = 3;
  c = c_tab[k] + (x - k) * (c_tab[k+1] - c_tab[k]);
  // load pole
  e_l = $exp(-T_STEP / (rl * cl));
endtask

// ---- parameter file ---------------------------------------------------------
function automatic int index_of(input string name);
  index_of = -1;
  for (int i = 0; i < NPAR; i++)
    if (name == name_of(i)) index_of = i;
endfunction

// blank, tab, LF, CR by code: Icarus reads "\r" as "r"
function automatic bit is_space(input byte ch);
  is_space = (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13);
endfunction

function automatic bit is_digit(input byte ch);
  is_digit = (ch >= "0" && ch <= "9");
endfunction

// [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
function automatic bit is_number(input string s);
  int  i, n, nd, ne;
  n  = s.len();
  i  = 0;
  nd = 0;
  ne = 0;
  if (i < n && (s[i] == "+" || s[i] == "-")) i++;
  while (i < n && is_digit(s[i])) begin i++; nd++; end
  if (i < n && s[i] == ".") begin
    i++;
    while (i < n && is_digit(s[i])) begin i++; nd++; end
  end
  if (nd > 0 && i < n && (s[i] == "e" || s[i] == "E")) begin
    i++;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && is_digit(s[i])) begin i++; ne++; end
    if (ne == 0) nd = 0;
  end
  is_number = (nd > 0 && i == n);
endfunction

task automatic load(input string path);
  int    fd, r, n_line, n_tok, i, j, idx, n_missing;
  string line, val, tok [3];
  fd = $fopen(path, "r");
  if (fd == 0) $fatal(1, "trabim_model: cannot open parameter file %s", path);
  for (int k = 0; k < NPAR; k++) given[k] = 1'b0;
  n_line = 0;
  while (!$feof(fd)) begin
    line = "";
    r = $fgets(line, fd);
    if (r == 0) continue;
    n_line++;
    // split on blanks up to a comment
    n_tok = 0;
    for (int k = 0; k < 3; k++) tok[k] = "";
    i = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i])) i++;
      else begin
        j = i;
        while (j < line.len() && !is_space(line[j]) && line[j] != "#") j++;
        if (n_tok < 3) tok[n_tok] = line.substr(i, j - 1);
        n_tok++;
        i = j;
      end
    end
    if (n_tok == 0) continue;
    if (n_tok != 2)
      $fatal(1, "trabim_model: %s line %0d: expected \"name value\", got %0d fields", path, n_line, n_tok);
    idx = index_of(tok[0]);
    if (idx < 0)
      $fatal(1, "trabim_model: %s line %0d: unknown parameter %s", path, n_line, tok[0]);
    if (given[idx])
      $fatal(1, "trabim_model: %s line %0d: parameter %s given twice", path, n_line, tok[0]);
    if (!is_number(tok[1]))
      $fatal(1, "trabim_model: %s line %0d: unparsable value %s for %s", path, n_line, tok[1], tok[0]);
    val        = tok[1];                 // Icarus: no method on an array element
    par[idx]   = val.atoreal();
    given[idx] = 1'b1;
  end
  $fclose(fd);
  n_missing = 0;
  for (int k = 0; k < NPAR; k++)
    if (!given[k]) begin
      $display("trabim_model: %s: missing parameter %s", path, name_of(k));
      n_missing++;
    end
  if (n_missing > 0) $fatal(1, "trabim_model: %s: %0d missing parameter(s)", path, n_missing);
  derive();
  loaded = 1'b1;
endtask

// one value changed after load
task automatic set(input string name, input real value);
  int idx;
  idx = index_of(name);
  if (idx < 0)  $fatal(1, "trabim_model: set: unknown parameter %s", name);
  if (!loaded)  $fatal(1, "trabim_model: set %s before load", name);
  par[idx] = value;
  derive();
endtask

// ---- signal path ------------------------------------------------------------
real v_g, i_gm, i_s, i_p, i_n, v_lo_1, lo_sgn, i_c, v_l, v_o;

initial begin
  v_lo_1 = 0.0;
  v_l    = 0.0;
end

// transconductor
assign v_g    = k_in * v_rf;
assign i_gm   = a1 * v_g + a3 * v_g**3;
// starvation: a side's switch current stays within 0 .. 2 i_sw
assign i_s    = i_sw + i_gm / 2.0;
assign i_p    = (i_s < 0.0) ? 0.0 : (i_s > 2.0 * i_sw) ? 2.0 * i_sw : i_s;
assign i_n    = 2.0 * i_sw - i_p;
// commutation: sgn(v_lo) averaged over the last step, the crossing placed by
// linear interpolation, (v_lo + v_lo_1) / |v_lo - v_lo_1| on a crossing step.
// A sign sampled on the 1 ps grid moves each LO edge by up to 1 ps, and the
// spurs of that land on 10 and 40 MHz at -80 dBc.
assign lo_sgn = ((v_lo >= 0.0) == (v_lo_1 >= 0.0)) ? ((v_lo >= 0.0) ? 1.0 : -1.0)
              : (v_lo + v_lo_1) / ((v_lo >= 0.0) ? v_lo - v_lo_1 : v_lo_1 - v_lo);
assign i_c    = c * lo_sgn * (i_p - i_n);
// load pole, exact for a current held over the step
always @(posedge clk) begin
  if (!loaded) $fatal(1, "trabim_model: stepped before its parameters were loaded");
  v_lo_1 <= v_lo;
  v_l    <= e_l * v_l + (1.0 - e_l) * rl * i_c;
end
// output limit, |x|^p as (x^2)^(p/2)
assign v_o    = v_l / (1.0 + (v_l * v_l / (v_lim * v_lim))**(p / 2.0))**(1.0 / p);
// buffer
assign v_if   = a_buf * v_o;

endmodule
