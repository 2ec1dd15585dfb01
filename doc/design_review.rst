=======================
Trabim design review
=======================

1. Scope and runs
=================

This table is the project's record of the reviews of the plan: the first review (DR1 to DR10), the
second review's three cases, the review of the revision after the first cut (RV1 to RV6), and one
finding of the project's own after the build (B1). Each finding has its failing case, its severity, the
fix or the reason for none, and the run that covers it. Figures name one of four runs:

- **S**: the sign-off run ``make test`` (``signoff run`` on ``signoff/trabim_core.toml`` and
  ``signoff/trabim.toml``) after the two-tone bench's correction (design notes, note 41), with the core (transconductor, bleed
  sources, quad) extracted from its layout and the bias, loads and buffer as schematic; seven corners:
  tt, ss_hot, ss_cold, ff_cold and the project's ss_hot_rlow, ff_hot_wcs, ff_hot_bcs; figures from
  ``build/signoff/trabim/spec/values.csv``.
- **S0**: the same sign-off run at the close of the corners work, all schematic, with the plan's
  wiring estimates (20 fF on each X node, 30 fF on each load node, 15 fF on each LO gate net) and
  degeneration of 20 ohm; its figures stand in the design notes, note 32, beside S's.
- **X**: the crossings run, ``signoff sim tests/cases/crossings.toml oppoint conversion gm ifbuf
  twotone startup`` at ss_cold_bcs, tt_wcs, tt_bcs (and the two ff_hot corners, before they became
  corners of S), on the schematic of the corners work; not run again on the extracted core.
- **E**: exploration runs of ``signoff sim`` on a scratch copy of the cells (and, in section 3 of the
  design notes, of the layout script) with sizes changed, recorded with their sizes in the design
  notes, sections 2 and 3.

Severity is *high* where a row of the specification fails without the fix, *medium* where a design
target or a later part (model, layout) fails, *low* where only a bench's reading is at stake.

2. The plan's review
====================

The first review of the plan found ten faults; each is covered by a row of ``signoff/trabim.toml``.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, figures
   * - DR1
     - switches not held steered: a1 = a3 = 0 in the model's block benches
     - high
     - VLOP/VLON are ports of the quad and core; block benches offset them
     - bench gm, rows dr1_steered_a1 and dr1_sign_flip (S): a1 13.91 to 16.67 mS, swapped -0.996 a1
   * - DR2
     - X-node pole in neither budget nor model
     - medium
     - pole in the gain budget; c measured through the real X nodes (bench gainloss)
     - bench oppoint, rows dr2_x_pole, dr2_x_cap (S, extracted): pole 6.54 to 7.63 GHz, under 7 at five
       corners; C_X 385 to 412 fF against the 150 fF target (S0: 325 to 358), both open
       (signoff/pending); the wiring's share in the design notes, note 31; RV4 below
   * - DR3
     - starvation fitted across by a3
     - medium
     - a3 fitted within +-25 mV; the clip is the model's
     - bench gm, rows dr3_a3, dr3_switch_current, dr3_iip3_dc (S): switch current 0.55 to 0.58 mA a
       side; DC-fit IIP3 -5.55 to -6.29 dBm with degeneration at 11.4 ohm; transistor P1dB from bench
       compression -16.82 to -18.47 dBm; bench model (S): a3 from the two-tone, 1.54 times the DC fit at
       tt, the clip at (1 - b) I_D, model P1dB -17.86 to -19.35 dBm (design notes 37)
   * - DR4
     - switches in triode at the LO peaks
     - high
     - coupling cap near the gate load (9 um, 0.18 V peak at the gates), VLO from a switch replica at
       the switches' density
     - bench oppoint, rows dr4_x_min, dr4_x_max, dr4_switch_margin (S): X 0.336 to 0.421 V (met);
       on-switch margin at the LO peak +83 mV (ff_hot_wcs) to +502 mV (met)
   * - DR5
     - output swing at ss_cold
     - high
     - gain re-centred, X kept low; P1dB at ss_cold measured on transistors
     - bench compression (S): P1dB -18.47 dBm at ss_cold, IF swing at -20 dBm 0.193 V a side; bench
       model (S): P1dB -19.35 dBm at ss_cold, the limit's fit at its bound at every corner (note 37)
   * - DR6
     - tail error lands 2.5 (now 2.86) times on the switches
     - high
     - tail level from the tail's own Vdsat (lever 3), replica tail at the tail's Vds
     - bench oppoint, rows dr6_b_eff, dr6_switch_current, dr6_tail_margin (S): b_eff 0.644 to 0.660;
       tail margin 45.9 to 52.3 mV against the 50 mV target, open by 4 mV at five corners
   * - DR7
     - stacked PMOS cascode diode does not fit
     - high
     - wide-swing mirrors only
     - bench oppoint, row dr7_bias_margin (S): least bias margin +13.5 mV (ss_hot) at the five
       specification-derived corners; -57 mV (MN2) at ff_hot_wcs and ff_hot_bcs, open
   * - DR8
     - tanh limiter sets the model's IIP3
     - medium
     - limiter with no cubic term
     - make model-test under Icarus and Verilator (S): IIP3 +44.6 dBm with a3 = 0 and the clip and limit
       away, the limit's own products at 6.9 dB/dB (no cubic term); gain within 0.004 dB of (2/pi) c a1
       rl a_buf; design notes 33 and 34
   * - DR9
     - faults that cannot fail their rows
     - medium
     - bleed fault through the model, patched into schematic and layout alike (one more source block a
       side); layout fault in the core's configuration, its build redrawing the layout; the quad's phase
       swap patched into schematic and layout alike, rebuilt by make layout, since the benches simulate
       the extracted core
     - [[fault]] lo_phase_swap (S, trabim.toml): caught (gain -23.9 dB at tt); [[fault]]
       layout_gate_phase (S, trabim_core.toml): caught by lvs, DRC still clean; [[fault]]
       bleed_multiplier (S): caught; on a scratch copy with the patch (E) the model's P1dB read -23.9
       dBm at tt and ss_cold
   * - DR10
     - core row set at tt; noise at the wrong frequency
     - medium
     - core row from trabim_bias, set at what 10 dB needs at the weakest corner of the extracted core
       (13.6 mS, its derivation beside the row); noise RF side at 2.44 GHz, IF side at 20 MHz
     - row core_gm of signoff/trabim_core.toml (S): 13.91 (ff_hot_wcs) to 16.67 mS, met; rows
       dr10_nf_rf_side, nf_dsb (S): DSB NF estimate 4.99 to 7.41 dB

3. Second review of the plan
============================

The second review worked three cases; the table gives each one's state.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run, figures
   * - 1
     - the DC bench for a3 cannot see X-node distortion
     - high
     - a3 from a transistor two-tone run with the LO running (bench twotone, rebuilt under RV6)
     - row iip3_transistors (S, extracted): -7.89 tt, -8.65 ss_hot, -9.04 ss_cold, -8.27 ff_cold,
       -7.86 ss_hot_rlow, -8.36 ff_hot_wcs, -7.62 ff_hot_bcs dBm against -5.5 to -6.3 from the DC fit;
       short at four corners, the cold ones and the hot ones with high-resistance loads, on
       signoff/pending (design notes 26, 31, 41 and 42); the extracted record at tt in
       doc/records/iip3_extracted.md
   * - 2
     - the least gain is at 85 C with low resistors
     - high
     - ss_hot_rlow kept as a corner; the crossings found ff_hot_bcs lower still, kept as a corner too
     - row conversion_gain (S, extracted): 10.84 dB at ss_hot_rlow, 10.31 dB at ff_hot_bcs, 14.13 at
       ss_cold; at 20 ohm of degeneration the drawn core read 9.77 dB at ff_hot_bcs (design notes 31)
   * - 3
     - a limiter fitted to the whole curve counts compression twice
     - medium
     - V_lim and p fitted with a3 and the clip active
     - bench model (S): the fit of V_lim and p (4, 6, 8) runs to its bound at every corner, where the limit
       plays no part: the compression is counted once, by a3 and the clip (design notes 37)

4. Review of the revision after the first cut
=============================================

The revision's review found six faults in the plan's levers; each has a run in S.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, figures
   * - RV1
     - the revised targets did not fit in 1.08 V
     - high
     - the stack is the budget, written per corner
     - bench oppoint rows rv1_stack_* and compression row rv1_if_swing_m20 (S). At ss_hot: tail 0.210,
       pair at the lowest X 0.178, X ripple 0.027, switch at the highest X 0.277, load 0.388 V, sum 1.08 V;
       the IF swing at -20 dBm, 0.154 V a side, must come out of the switch's 0.277 V, whose Vdsat is
       about 0.19 V: the stack is 0.07 V short there, one of the IIP3 misses of case 1
   * - RV2
     - the resistor-corner comparison was misread
     - medium
     - exchange rates only from runs that differ in one thing
     - bench oppoint, row dr4_switch_margin at every corner (S): +91 mV ss_hot, +159 mV ss_hot_rlow,
       +502 mV ff_cold; supply alone at ss_hot (E, first cut): -13.6, -10.9, -8.4, -6.8 dBm at 1.08,
       1.14, 1.2, 1.32 V, about 2.5 dB per 60 mV
   * - RV3
     - a lower tail level had no room
     - high
     - tail level referenced to its own Vdsat; X not lowered at the pair's expense
     - bench oppoint (S): tail margin 45.9 to 52.3 mV, pair Vds at the lowest X 0.173 to 0.185 V; a
       pair whose replicas did not match left the tail 10 to 16 mV above Vdsat (E, design notes 25)
   * - RV4
     - the gap between (2/pi) a1 RL A_buf and the gain was mostly not recoverable
     - medium
     - loss breakdown measured; the X pole kept near 0.75 dB
     - bench gainloss at tt, rows rv4_* (S, extracted): gds share -1.94 dB, X pole -0.97 dB, c -1.24 dB
       (0.87), gap to (2/pi) gm_eff zt 4.15 dB, gain 12.39 dB; c against the LO at the pins 0.63, 0.80,
       0.87, 0.90 at 0.2, 0.3, 0.4, 0.5 V peak a side (S0: X pole -0.76, c -1.07 dB)
   * - RV5
     - degeneration to narrow the spread spent headroom where it binds
     - medium
     - Rdeg set for the pair's IIP3 alone (20 ohm); levers pulled in the revision's order
     - design notes 19 to 26 (E and S): each lever's yield at ss_hot and ss_cold
   * - RV6
     - the two-tone product at 60 MHz was not clean
     - low
     - tones 2.44 and 2.45 GHz, products at 10 and 40 MHz over 100 ns, two levels 6 dB apart
     - bench twotone, row im3_slope (S, extracted): 2.97 to 3.00 dB/dB at every corner (with the
       correction of section 5)

5. Findings after the build
===========================

With every part built, one more fault turned up in a bench; the table gives it in the same form.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, figures
   * - B1
     - the two-tone bench read the IF buffer's settling (6 pF, 80 kohm) as third-order product: at
       ff_hot_bcs the 10 MHz product 9.6 dB above the 40 MHz one, slope 2.44
     - medium
     - three tone phases a level, (0, 0), (120, -120), (240, -240) degrees, which cancel any term linear
       in a tone, and a run with the tones off (design notes 41)
     - bench twotone (S, extracted): the 10 and 40 MHz products within 0.05 dB, slope 2.97 to 3.00;
       1.2 us runs at ff_hot_bcs and tt (E): within 0.05 dB of the bench; IIP3 at ff_hot_bcs -7.62
       against -9.05 dBm, at tt -7.89 against -7.67
