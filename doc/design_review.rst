=======================
Trabim design review
=======================

1. Scope and runs
=================

This table is the project's record of the reviews of the plan: the first review (DR1 to DR10), the
second review's three cases, the review of the revision after the first cut (RV1 to RV6), one finding
of the project's own after the build (B1), and the two reviews of the revision after the corners (RC1
to RC9). Each finding has its failing case, its severity, the fix or the reason for none, and the run
that covers it. Figures name one of eight runs:

- **L**: the sign-off run of the whole mixer drawn, ``.ci/run`` on a clean clone (``make test``:
  ``signoff run`` on ``signoff/trabim_core.toml``, ``trabim_load.toml``, ``trabim_ifbuf.toml`` and
  ``trabim_bias.toml``, and on ``signoff/trabim.toml`` with the faults), the build of P with the loads, the IF buffer and the bias drawn: every bench on
  the four extracted blocks, only the top's wiring schematic; seven corners, figures from
  ``build/signoff/trabim/spec/values.csv``. The findings below keep the figures of the run that closed
  them; the datasheet's section 4 gives run L's.
- **P**: the sign-off run of the power-down work (``signoff run`` on ``signoff/trabim_core.toml``, and
  on ``signoff/trabim.toml`` with ``--only spec``), the same build as S with the PD pin, its switches and
  the benches powerdown and wakeup; seven corners, figures from ``build/signoff/trabim/spec/values.csv``.
- **S**: the sign-off run of the revision after the corners, ``make test`` (``signoff run`` on
  ``signoff/trabim_core.toml`` and ``signoff/trabim.toml``), with the core (transconductor, bleed
  sources, quad) extracted from its layout and the bias, loads and buffer as schematic; seven corners:
  tt, ss_hot, ss_cold, ff_cold and the project's ss_hot_rlow, ff_hot_wcs, ff_hot_bcs; figures from
  ``build/signoff/trabim/spec/values.csv``.
- **S1**: the same sign-off run before that revision (tails 50 mV above their knee, a fixed 50 uA
  reference, 9.8 um loads, 11.4 ohm of degeneration), whose figures the design notes, notes 41 and 42,
  keep.
- **S0**: the sign-off run at the close of the corners work, all schematic, with the plan's wiring
  estimates (20 fF on each X node, 30 fF on each load node, 15 fF on each LO gate net) and degeneration
  of 20 ohm; its figures stand in the design notes, note 32.
- **XP**: the crossings run on the build of P, with benches powerdown and wakeup added (design notes,
  note 65).
- **X**: the crossings run, ``make crossings`` (``signoff sim tests/cases/crossings.toml oppoint
  conversion gm ifbuf twotone startup servo``) at ss_cold_bcs, tt_wcs, tt_bcs, ss_cold_132 (1.32 V at
  -40 C) and tt_108 (1.08 V at 27 C), on the extracted core of S.
- **E**: exploration runs of ``signoff sim`` on a scratch copy of the cells (and of the layout script
  or its extracted netlist) with sizes changed, recorded with their sizes in the design notes,
  sections 2, 3 and 6.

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
     - bench gm, rows dr1_steered_a1 and dr1_sign_flip (S): a1 10.79 to 13.72 mS, swapped -0.998 a1
   * - DR2
     - X-node pole in neither budget nor model
     - medium
     - pole in the gain budget; c measured through the real X nodes (bench gainloss)
     - bench oppoint, rows dr2_x_pole, dr2_x_cap (S, extracted): pole 5.50 to 6.29 GHz, under 7 at every
       corner (the switches carry 0.42 to 0.58 mA a pair); C_X 381 to 397 fF against the 150 fF target
       (S0: 325 to 358), both open (signoff/pending); the wiring's share in the design notes, note 31,
       and half of it tried (E, note 51): 0.2 dB of gain; RV4 below
   * - DR3
     - starvation fitted across by a3
     - medium
     - a3 fitted within +-25 mV; the clip is the model's
     - bench gm, rows dr3_a3, dr3_switch_current, dr3_iip3_dc (S): switch current 0.46 to 0.63 mA a
       side; DC-fit IIP3 -2.81 to -4.45 dBm with degeneration at 36.7 ohm; transistor P1dB from bench
       compression -15.58 to -17.05 dBm; bench model (S): a3 from the two-tone, the clip at (1 - b) I_D,
       model P1dB -16.55 to -18.40 dBm (design notes 37)
   * - DR4
     - switches in triode at the LO peaks
     - high
     - coupling cap near the gate load (9 um, 0.18 V peak at the gates), VLO from a switch replica at
       the switches' density
     - bench oppoint, rows dr4_x_min, dr4_x_max, dr4_switch_margin (S): the pair's Vds at the lowest X
       0.183 to 0.197 V (dr4_x_min as revised, RC9), X at most 0.390 V; on-switch margin at the LO peak
       +73 mV (ff_hot_wcs) to +453 mV (met)
   * - DR5
     - output swing at ss_cold
     - high
     - gain re-centred, X kept low; P1dB at ss_cold measured on transistors
     - bench compression (S): P1dB -16.80 dBm at ss_cold, IF swing at -20 dBm 0.173 V a side; bench
       model (S): P1dB -18.40 dBm at ss_cold (S1: -19.35), the limit's fit at its bound at every corner
       (note 37)
   * - DR6
     - tail error lands 2.5 (now 2.86) times on the switches
     - high
     - tail level from the tail's own Vdsat (lever 3), replica tail at the tail's Vds; since the revision
       after the corners the tail sits at its knee and MN1 at its Vds (RC9)
     - bench oppoint, rows dr6_b_eff, dr6_switch_current, dr6_tail_ratio (S): b_eff 0.636 to 0.651;
       tail current -2.28 to +2.24 % from 30 I_R (S1's tail margin, 45.9 to 52.3 mV, is no longer a
       target)
   * - DR7
     - stacked PMOS cascode diode does not fit
     - high
     - wide-swing mirrors only; level shifts under MN2 and over MP2 (design notes 47, 48)
     - bench oppoint, row dr7_bias_margin, a gating row since the revision after the corners (S): least
       margin of the devices held saturated +10 mV (MN5, ss_hot_rlow) to +57 mV, met at every corner
       (S1: -57 mV, MN2, at the ff_hot corners); the replicas at the knee, the series limb in triode and
       the diodes listed apart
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
     - [[fault]] lo_phase_swap (S, trabim.toml): caught; [[fault]] layout_gate_phase (S,
       trabim_core.toml): caught by lvs, DRC still clean; [[fault]] bleed_multiplier (S): caught; on a
       scratch copy with the patch (E, S1) the model's P1dB read -23.9 dBm at tt and ss_cold
   * - DR10
     - core row set at tt; noise at the wrong frequency
     - medium
     - core row from trabim_bias, set at what 10 dB needs at the weakest corner of the extracted core,
       its derivation beside the row; since RC6 one bound a resistor corner (9.8 and 11.7 mS); noise RF
       side at 2.44 GHz, IF side at 20 MHz
     - rows core_gm and core_gm_low_loads of signoff/trabim_core.toml (S): 10.79 (ff_hot_wcs) to 12.49
       mS against 9.8, 12.43 to 13.72 mS against 11.7, met; rows dr10_nf_rf_side, nf_dsb (S): DSB NF
       estimate 6.39 to 8.70 dB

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
     - row iip3_transistors (S, extracted): -6.32 tt, -7.18 ss_hot, -7.49 ss_cold, -6.68 ff_cold,
       -7.10 ss_hot_rlow, -7.17 ff_hot_wcs, -6.93 ff_hot_bcs dBm against -2.8 to -4.5 from the DC fit;
       met at every corner since the revision after the corners (S1: short at four, -9.04 dBm at
       ss_cold; design notes 26, 31, 41, 42 and 44 to 49); the extracted record at tt in
       doc/records/iip3_extracted.md
   * - 2
     - the least gain is at 85 C with low resistors
     - high
     - ss_hot_rlow kept as a corner; the crossings found ff_hot_bcs lower still, kept as a corner too
     - row conversion_gain (S, extracted): 11.03 dB at ss_hot_rlow, 10.54 dB at ff_hot_bcs, 12.75 at
       ss_cold (S1: 10.84, 10.31, 14.13); crossings (X): 11.73 to 13.45 dB
   * - 3
     - a limiter fitted to the whole curve counts compression twice
     - medium
     - V_lim and p fitted with a3 and the clip active
     - bench model (S): the fit of V_lim and p (4, 6, 8) runs to its bound at every corner, where the
       limit plays no part: the compression is counted once, by a3 and the clip (design notes 37)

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
     - bench oppoint rows rv1_stack_* and compression row rv1_if_swing_m20 (S). At ss_hot: tail 0.159,
       pair at the lowest X 0.192, X ripple 0.026, switch at the highest X 0.282, load 0.420 V, sum 1.08
       V; the IF swing at -20 dBm is 0.146 V a side (S1: tail 0.210, switch 0.277, load 0.388 V, a stack
       0.07 V short there)
   * - RV2
     - the resistor-corner comparison was misread
     - medium
     - exchange rates only from runs that differ in one thing
     - bench oppoint, row dr4_switch_margin at every corner (S): +95 mV ss_hot, +91 mV ss_hot_rlow,
       +453 mV ff_cold; supply alone at ss_hot (E, first cut): -13.6, -10.9, -8.4, -6.8 dBm at 1.08,
       1.14, 1.2, 1.32 V, about 2.5 dB per 60 mV; the current alone at the hot corners (E, note 45):
       1.1 to 1.4 dB per 10 %
   * - RV3
     - a lower tail level had no room
     - high
     - tail level referenced to its own Vdsat; X not lowered at the pair's expense
     - bench oppoint (S): the tail -3 to +11 mV from its Vdsat (at its knee since RC9), pair Vds at the
       lowest X 0.183 to 0.197 V; a pair whose replicas did not match left the tail 10 to 16 mV above
       Vdsat (E, design notes 25)
   * - RV4
     - the gap between (2/pi) a1 RL A_buf and the gain was mostly not recoverable
     - medium
     - loss breakdown measured; the X pole kept near 0.75 dB
     - bench gainloss at tt, rows rv4_* (S, extracted): gds share -1.64 dB, X pole -0.96 dB, c -1.36 dB,
       gap to (2/pi) gm_eff zt 3.96 dB, gain 12.16 dB (S1: -1.94, -0.97, -1.24 dB; S0: X pole -0.76, c
       -1.07 dB)
   * - RV5
     - degeneration to narrow the spread spent headroom where it binds
     - medium
     - Rdeg set for the pair's IIP3 alone (20 ohm); levers pulled in the revision's order; since the
       revision after the corners degeneration comes last and spends what the stack's levers bring
       (36.7 ohm, RC2)
     - design notes 19 to 26 (E and S): each lever's yield at ss_hot and ss_cold
   * - RV6
     - the two-tone product at 60 MHz was not clean
     - low
     - tones 2.44 and 2.45 GHz, products at 10 and 40 MHz over 100 ns, two levels 6 dB apart
     - bench twotone, row im3_slope (S, extracted): 2.98 to 3.04 dB/dB at every corner (with the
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
     - bench twotone (S1, extracted): the 10 and 40 MHz products within 0.05 dB, slope 2.97 to 3.00;
       1.2 us runs at ff_hot_bcs and tt (E): within 0.05 dB of the bench; IIP3 at ff_hot_bcs -7.62
       against -9.05 dBm, at tt -7.89 against -7.67

6. Reviews of the revision after the corners
============================================

Two reviews read the plan's section "Revision after the corners": the first (RC1 to RC5) its first
version, the second (RC6 to RC9) the version rewritten after the trials. The table gives each finding
with the run that covers it; RC3 and RC4 concern power-down, built since (run P), and RC5 and RC7 the
quadrature LO divider, whose work is still to come.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, figures
   * - RC1
     - one fixed switch margin raises the current at ss_cold, where more current costs IIP3
     - high
     - the tail reference I_R = min(I_cl, I_head): the load replica's servo sets the hot 1.08 V corners,
       the clamp I_cl the others, and at cold it runs under the trial's current (design notes 45)
     - bench oppoint, rows rc8_iref, rc8_icl, rc8_iref_ratio (S): I_R 1.00 of 50 uA x 260 / rsh_rppd at
       tt, 0.88 ss_cold, 0.91 ff_cold (clamp), 0.96 to 0.98 at the hot corners (servo); twotone at
       ss_cold with I_R 37 to 46 uA (E, note 52): -7.63 to -7.40 dBm, no loss up to the trial's 45.5 uA
   * - RC2
     - the IIP3 budget did not close at ss_cold on degeneration alone
     - high
     - the frontier figure (worst IIP3 plus least gain) before and after each lever, degeneration last
     - design notes, table of section 6 (E and S): 1.27 dB as built (S1), 0.82 with the tails at their
       knee alone, 3.02 with the reference following 1/R, 3.05 with Rdeg at 36.7 ohm (S: -7.49 dBm at
       ss_cold, 10.54 dB at ff_hot_bcs); lever 4 measured and not taken (note 51)
   * - RC3
     - power-down that releases IREF's diode leaves the reference source nowhere to go
     - high
     - a PMOS that clamps IREF to VDD in power-down, IREF's diode behind a series switch and pulled to
       VSS; the bench's reference is a PMOS mirror from VDD, and the off current counts it
     - bench powerdown, rows pd_current_typical, pd_current_hot, pd_current and pd_gate_levels (P):
       0.054 uA at tt, 1.94 uA at most at the hot corners, every gate line within 8.4 mV of its
       off rail; the off current at ff_hot_bcs was 11.9 uA before the buffer's and MN5's leakage paths
       were cut (E, design notes 58); the IREF pin 0.46 V under VDD at least (rc3_iref_headroom, P);
       crossings (XP): 0.054 uA at most, the gate lines within 16 mV
   * - RC4
     - the wake-up misses 2 us at ss_cold through the rhigh gate bias
     - medium
     - a wake pulse from PD's falling edge (rhigh RC, 0.5 to 1.4 us) that bypasses RISO, the pair's and
       the buffer's gate-bias rhigh and the tail reference's level shift, and ties GB to VBN; the bench
       settles the bias at coarse steps and reads one 50 ns window at 2 us
     - bench wakeup, rows wakeup_gain, pd_startup and pd_toggle (P): the gain at 2 us within 0.023 dB of
       the settled mixer's at every corner (ss_cold the worst), the start-up from power-down and two
       toggles within 0.0004 % of the operating point; without the bypass of RVB and the tie of GB the
       bias alone took 3 us (E, design notes 57); crossings (XP): within 0.013 dB; the planted fault
       pd_polarity (PD inverted in the bias) must fail conversion_gain: -109.8 dB at tt (E)
   * - RC5
     - a divider buffer cannot copy the specification's LO source into the quad within the power
     - medium
     - the divider-to-quad interface is the swing at the switch gates; buffers sized from f C V^2
     - the quadrature LO divider is later work; not built yet
   * - RC6
     - the core's own row fails once degeneration spends the gain
     - medium
     - bound derived again by its rule for the new loads, one a resistor corner; the gm bench holds OP/ON
       at the loads' drop read on its second mixer
     - rows core_gm (9.8 mS) and core_gm_low_loads (11.7 mS) of signoff/trabim_core.toml (S): 10.79 to
       12.49 and 12.43 to 13.72 mS, met; hold level 0.395 to 0.455 V (rc6_hold_drop); derivation beside
       the rows and in the design notes, note 50
   * - RC7
     - a MIM shunt at the gates several times their capacitance breaks the divider's power
     - medium
     - a shunt of at most one gate capacitance, measured after the X node
     - design notes, note 51 (E): a 120 fF shunt with the coupling at 12 um bought 0.09 dB at ff_hot_bcs
       and was not taken; the gate node stays as it was for the divider's buffers
   * - RC8
     - a headroom replica follows the supply; the trial's current does not
     - high
     - I_T = k min(V_head, V_cl) / R_rppd with V_cl a Vgs difference made in the bias; cold corners at or
       under the trial's current; the servo's start-up and stability rows
     - bench oppoint, row rc8_iref_ratio_cold (S): 0.88 and 0.91, at most 1; the load drop 0.364 to 0.422
       V over the seven corners (rv1_stack_load); bench startup, row servo_startup, and bench servo, row
       servo_phase_margin (S): start-up error under 1e-4 %, margin 84 to 103 deg; crossings (X): margin 97
       to 99 deg at 1.32 V cold and 1.08 V typical
   * - RC9
     - review rows written for the old stack fail by construction
     - medium
     - each row becomes the quantity it stood for: the pair's Vds at the lowest X, the tail current
       against its ratio and the bleed share, the replicas at the knee and the diodes listed apart from
       the bias margin
     - bench oppoint (S): dr4_x_min 0.183 to 0.197 V (at least 0.172), dr6_tail_ratio -2.28 to +2.24 %,
       dr6_b_eff 0.636 to 0.651, replicas' offsets rc9_off_* -22 to +15 mV, dr7_bias_margin +10 to
       +57 mV (gating)
