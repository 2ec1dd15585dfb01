# Trabim design notes

Each design failure met on the way, with its cause and its fix, in the order they were met. Figures are
from ngspice runs at tt unless a corner is named; "conversion" and the other names are the benches of
signoff/trabim.toml, run by `signoff sim` while designing and by `make test` for the figures of the README.
Section 2's exploration runs were `signoff sim` on a scratch copy of the cells whose sizes were parameters
(set with `--at`); the sizes named in each note are the ones that run used.

## 1. First cut of the whole mixer

1. **The gain budget of the plan left out the pair's output conductance.** First cut, with the plan's
   sizes and an ideal buffer: 10.5 dB at the load nodes, about 3.4 dB under (2/pi) gm_eff RL. Cause: the
   quad's source node X is not a low-impedance node once bleeding leaves the switches 0.6 mA: 1/g_sw is
   about 100 to 150 ohm, so X swings about 1.7 times the gate voltage, and the L = 0.13 um pair, whose
   gm/gds is only 10 to 12 at a Vds of 0.2 to 0.3 V in this kit (0.18 and 0.25 um are no better), returns
   about 15% of its signal current through its own output conductance (-1.2 to -1.5 dB). A steered AC run
   with 0 V sources at the pair's drains showed it: the pair's drain current was 12.2 mS per volt of gate
   against 15 mS of gm_eff. Fix: switches 48 um wide (more conductance on X, less Vdsat), degeneration
   down to gm Rdeg / 2 of about 0.2 (below the plan's 0.3 to 0.5; the DC-fit IIP3 stays near -4.7 dBm),
   loads at 650 ohm. The X-node pole itself costs only about 0.65 dB.
2. **The IF buffer gives 0.806, not the plan's 0.85 x 0.98.** Cause: the follower's own gds (Vds = Vgs at
   short L) and body effect are each about 8% of gm, and the gate node is loaded mainly by the
   follower's gate-drain overlap (`[cgdol]` in the kit's operating point; `[cgd]` reads about 0). Fix:
   a 120 um follower and a 4 pF coupling capacitor (k_cc 0.982, A_buf 0.821); no topology inside the plan
   reaches 0.85, so the budget carries -1.9 dB.
3. **ss_hot put the switches in triode.** Loads of 700 ohm gave 11.7 dB at tt but 8.8 dB at ss_hot: with
   +10% resistors OP fell to 0.62 V while X sat near 0.49 V, and the on switch's Vds - Vdsat at the LO
   peak was -98 mV. Fix: loads back to 650 ohm, X about 40 mV lower (the bias's X follower from 10 to 3
   fingers) and the wider switches: ss_hot 10.35 dB, switch margin -26 mV there (still open, see the
   review).
4. **The hot corner with low resistors missed 10 dB** (second review of the plan, case 2): 9.99 dB at
   85 C, 1.08 V, resistors 10% low, where ss_hot gave 10.2 dB. Cause: the bias current is fixed by IREF,
   so the gain follows gm/ID times RL, and the low resistors take 0.9 dB. Fix: the project corner
   ss_hot_rlow in signoff/trabim.toml holds every row there, and the degeneration went from 23 to 20 ohm:
   10.15 dB.
5. **A DC fit of a3 reads the mixer's IIP3 2.5 to 7 dB too high** (second review, case 1). The gm bench
   gives -4.7 dBm at tt from a1 and a3; a two-tone transient on the transistors with the LO running gives
   -7.4 dBm, and -10.8 and -11.9 dBm at ss_hot and ss_cold, where the switches are at the edge of triode.
   Not fixed in this first cut: the model, which owns the IIP3 row, must take a3 from the two-tone run,
   and the switch headroom at 1.08 V needs the next issue's work (signoff/pending).
6. **The bias helper's first VBNC generator had a zero-current state**: VBNC came from a PMOS copy while
   VBNC also biased that copy's feeder, a self-biased loop that would need a start-up circuit. Fix: VBNC is
   IREF's own branch (the drop on R_E), so every copy is fed from the reference.
7. **The tail level came out low** (0.164 V, bleed/tail 0.590) with R_E at 31 um. Fix: R_E at 32.7 um.
   The level is I*R_E on rppd, so it moves about +-30 mV with the resistor corner; a level that tracks
   the tail's Vdsat is left to the next issue.
8. **The VLO offset sagged 17 mV at ss** where its 50 uA x 2 kohm branch starved. Fix: the source level
   S of the switch replica comes from a low-density follower of VBNC.
9. **The IF-buffer sinks carry 0.5 mA, not 0.4 mA.** Cause: the 10 um x 0.5 um unit is referenced at the
   tail's Vds (0.19 V), the sinks sit at 0.5 to 0.8 V, and the unit's Early voltage in weak inversion is
   about 2 V. Not fixed: it moves the gain by under 0.003 and the power stays at 5.3 mW of 9.
10. **Benches: ngspice's `save` before a transient also limits the analyses after it.** The oppoint bench
    lost v(op) in its operating point and the noise bench stopped with "no data saved for Noise analysis".
    Fix: `delete all` after the transient's measures. And after a noise analysis the current plot is the
    integrated one: the spectra are named by plot (noise1, noise3, ...).
11. **ngspice control-language traps met by the helpers**: `@dev[vdss]` inside a DC sweep gives only the
    last point; `$d` is not expanded inside `@n.x$d...`; `x$k.ifp` is read as a variable `k.ifp`.
12. **The plan's port list gives trabim_load no VSS**, but an rppd has a third terminal, the substrate
    under it. Fix: trabim_load's ports are OP ON VDD VSS; tying the resistors' substrate to VDD would have
    put their parasitic capacitance on the wrong rail.
13. **The plan's C_X budget does not fit its own sizes.** The 150 um pair's drains alone are about 98 fF at
    Vds 0.35 V; with the switches' sources, the bleed cascode's drain and 20 fF of wiring the oppoint bench
    reads 296 fF at tt (pole 7.7 GHz, since the wide switches also raise X's conductance). Not fixed in
    this first cut; the pair's width and the switches are to be revisited when the core is drawn.
14. **Coupling capacitors had their bottom plates on the gates.** cap_cmim's PLUS is the top plate; the
    first cut wired PLUS to the RF and LO pins, which puts the bottom plate's substrate capacitance on the
    switch and pair gates. Fix: MINUS (bottom) on the pin side in trabim_gm and trabim_quad. The
    schematic models no plate parasitic, so no figure moved; extraction will see it.
15. **Bench slips caught before a run**: a 0 V tie written `lop lop 0 0`, which ngspice reads as a 0 H
    inductor (now a 0 V source), and a power transient that ended 4 ps before its measure window (signoff
    fails a window cut short): the transient now runs to 13.3 ns.
16. **A stub bias for the first core runs read the currents 12% low**: its diode-connected reference sat
    at Vds = Vgs while the tails sit at 0.19 V, so the tail gave 1.32 mA, not 1.5 mA; the same error DR6
    names. The stub was only for tuning the core; trabim_bias references the tail at its own Vds (b_eff
    0.612 in the run).

## 2. Corners closed: linearity and headroom at 1.08 V

Each lever of the plan's revision, with what it bought on the two-tone IIP3 (bench twotone, tones at -34
and -28 dBm, intercept from -34 dBm) at ss_hot and ss_cold, in the order pulled. The last section of the
list holds the three attempts on the IIP3 that stays short. The IIP3 figures of sections 2 and 3 were read
by the first two-tone bench, one run a level from a 5 ns start; note 41 corrects that reading.

17. **The first two-tone bench read a contaminated product** (review RV6). With tones at 2.44 and 2.46 GHz
    the 60 MHz product is also the 20 MHz tone's third harmonic converted by the LO's third harmonic.
    Fix: tones at 2.44 and 2.45 GHz, products at 10 and 40 MHz over 100 ns, two levels 6 dB apart, the
    slope printed. The first cut then read -7.27 dBm tt, -13.62 ss_hot, -13.98 ss_cold, -8.07 ff_cold,
    -9.18 ss_hot_rlow, with slopes of 2.2 to 2.4 at 1.08 V: worse than the old bench's -10.8 and -11.9.
    The product is not numerical: a 1 ps step at reltol 1e-5 gave the same figure within 0.01 dB.
18. **Lever 1, measure: the 1.08 V corners were headroom-limited.** The first cut at ss_hot with the
    supply alone raised read -13.6, -10.9, -8.4 and -6.8 dBm at 1.08, 1.14, 1.2 and 1.32 V (ss_cold:
    -14.0, -10.6, -8.0, -6.8): about 2.5 dB per 60 mV near 1.08 V, so about 150 mV had to be found.
    Compression (bench compression): P1dB -16.2 tt, -19.5 ss_hot, -20.9 ss_cold, -16.0 ff_cold, -16.3
    ss_hot_rlow.
19. **Lever 2, bleed at 0.65** (13 units a finger group, 39 of 60): ss_hot -13.6 to -11.7 dBm, ss_cold
    -14.0 to -11.3; the load drop fell about 50 mV; tt gain -0.13 dB.
20. **Lever 4, wider switches with less LO.** 72 um (24 x 3 um) with the bias's switch replica at their
    density: ss_hot -8.65, ss_cold -8.44; the gate swing fell from 0.26 to 0.23 V with the larger gate
    load and X at the LO peak fell 35 mV. LO coupling 11 to 9 um (gate swing 0.19 V): ss_hot -7.78,
    ss_cold -8.49. 96 um bought nothing more (-7.98, -8.76), and L = 0.18 um switches were worse.
21. **Lever 5, the buffer.** Its gain from 0.806 to 0.893 (isolated p-well followers, bulk on source, L =
    0.35 um, gates at 0.9 VDD, 6 pF coupling), then to 0.92 with the drain-bootstrapped follower that the
    buffer now is: a second follower from the same gate holds the first one's drain, so its gds drops
    out. Each step bought gain (0.8 and 0.35 dB) that let the loads' drop fall; the buffer's own third
    order, which made the 10 MHz product larger than the core's at tt, fell too. Traps met on the way:
    a longer follower with its gate at VDD barely cut gds (this kit's threshold falls as L grows, so the
    follower got less Vds); more sink current bought nothing (the 10 um x 0.5 um unit's Early voltage
    near 2 V in weak inversion); wider followers and larger caps gave a flat optimum (the gate-drain
    overlap loads the gate node as fast as the gain rises).
22. **Lever 3, the tail level from the tail's own Vdsat.** The bias now sets the tail 48 to 52 mV above
    its Vdsat at the specification's corners and ss_hot_rlow, 46 to 47 at ff_hot (it was 35 tt, 43 ss_hot, 91 ss_cold, 31 ff_cold, -27 ss_hot_rlow). It
    gave the 40 mV back at the cold corners, but ss_cold was no longer headroom-limited there (1.08 to
    1.2 V moved it only 0.26 dB), and the exact bleed ratio (b_eff 0.644 to 0.660, the old bias read
    0.66 to 0.67 with 13 units) put about 25 mV more drop on the loads at ss_hot. Traps met by the bias
    work: a 5 um copy of the 10 um unit carried 24 to 44 % less current per um (the kit's finger-width
    effect moves with corner), so every copy uses whole fingers of its unit; a short-channel diode at a
    raised density did not track the tail's Vdsat at ss_cold (its Vgs rises faster at cold), so the
    level comes from a Vgs difference of tail-type devices; the reference cascode had no room at ss_hot
    at the tail's Vds, so MN1 sits 14 to 32 mV lower and MK returns the 2.2 % this adds; the feeder
    cascode gated at GB made a self-biased loop with a zero-current state, so MST starts it (without MST
    the bias stays off at ss_cold), and bench startup shows the start and the loop's return ratio
    (at most 0.04, no unity crossing); MN4c had no room and was replaced by R4; VBPC comes from a PMOS
    diode over a weak-inversion sink, since VBPC is only 0.15 V at ss_hot.
23. **What makes the remaining third order: the quad and the X node, not the pair alone.** At tt with
    the levers above, ideal current sources for the tails, ideal bleed sources, ideal load resistors or
    1 nF on every bias net each moved the IIP3 by 0.5 dB or less; 100 fF more on X moved it 0.3 dB. A linear transconductor in place of the pair (ideal current plus an ideal 8 mS each side) left
    the products at -49.5 dBc at -34 dBm, about where the real pair leaves them: the switches commutating
    0.5 mA with a large signal share make most of it, and the real pair partly cancels it. With a linear
    transconductor, a bleed of 0.4 (0.9 mA in the switches) bought 5.5 dB of product: the bleed that
    frees the headroom is also what makes the quad's share.
24. **Gain and IIP3 trade one for one.** Degeneration (20 to 45 ohm), a narrower pair (150 to 80 um) and
    a lower load each move the IIP3 at the worst corner and the gain at the least-gain corner by about
    the same number of dB in opposite directions. The crossings run found the least-gain corner:
    ff_hot_bcs (fast, 85 C, 1.08 V, low resistors), 0.45 dB under ss_hot_rlow, where the LO reaches the
    gates weaker (low cap corner) and c falls. The honest frontier: the worst IIP3 plus the least gain is
    about 1.85 dB, short of the 2.0 that -8 dBm and 10 dB need together, and of the 3.0 that margins of
    0.5 dB on each would need.
25. **A narrow pair looked like the way out, and was not.** A pair of 80 um read -7.96 dBm at ss_hot and
    ss_cold with 10.1 dB at ff_hot_bcs, but the bias's pair replicas (5 um fingers at 7.5 to 10 uA/um)
    no longer matched the pair's 18.75 uA/um: the tail sat 10 to 16 mV above its Vdsat and ran 3 % low,
    so the bleed took 0.67 to 0.69 of it, outside the 0.55 to 0.65 range. With replicas at the pair's
    density (2.5 um fingers) the same pair read -11.8 dBm at ss_hot. Fix: the pair stays at 150 um,
    whose replicas are exact (oppoint's b_eff and tail margin are the check on every such change).
26. **IIP3 at the 1.08 V corners: three attempts, still short.** Attempt 1 pulled the plan's levers in
    order (notes 19 to 22): -8.65/-8.44 dBm at ss_hot/ss_cold, short by 0.4 to 0.7 dB. Attempt 2 traded
    gain for IIP3 with degeneration and pair width (notes 24, 25), which the gain at ff_hot_bcs and
    ss_hot_rlow does not allow past the frontier. Attempt 3 scanned the LO level at the gates (coupling 8
    to 12 um), the switch replica's width (VLO), the level S of X (MF 1 to 3 fingers) and the load from
    9.6 to 10.8 um: no point beat the frontier. Kept: MF 2 fingers, LO coupling 9 um, loads 9.8 um, for
    -8.3 and -8.4 dBm at ss_hot and ss_cold with 10.2 dB at ff_hot_bcs. The row iip3_transistors stays
    on signoff/pending with that best figure.
27. **Bench traps of ngspice's control language.** `$&vec[$&k]` is not expanded inside `alterparam`, and
    `let v[k] = ...` with a vector index assigns every element: loops run with `foreach` over literal
    levels and index with `$&k`. Vectors made in one analysis are gone in the next: scalars are carried
    in `set name = $&vec`. signoff refuses an `--at` parameter that the deck's own text does not use.

## 3. The core drawn and extracted

The core (transconductor, bleed sources and quad with their coupling capacitors and bias resistors) as
drawn by `layout/trabim_core.py` and extracted by `make layout`. Figures are from `signoff sim` on the
extracted core unless named otherwise; "S0" is the corners issue's sign-off run on the schematic with the
wiring estimates (design review, section 1).

28. **DRC and LVS slips of the first drawing**, each caught by `signoff run signoff/trabim_core.toml
    --only drc,lvs`: a substrate tie 0.47 um above a gate bar (Cnt.e, contact on poly to active 0.14
    um); the kit's ntap1 draws a buried n-layer 0.24 um round its active, so two well-tie strips 0.92 um
    apart broke NBL.b (1.5 um): the strips now sit 0.3 um apart, so that their buried layers merge; PMOS
    blocks 0.6 um apart left their pSD 0.24 um apart (pSD.b, 0.31 um): one implant covers each row; vias
    on the end gates of a gate bar had no Metal1 endcap (V1.c1): vias on inner gates only; the quad
    ties' via stack landed its Metal2 pad on the LO+ gate bus, and LVS found GLP and GLN on VSS: the
    stack moved under the quad, where no Metal2 runs.
29. **Magic writes one device a finger: 378 of them, five times slower.** The conversion bench took 2 min
    45 s at tt against 34 s, and the review benches' device probes (oppoint, startup) found no device.
    Fix: `layout/extracted.py` (extracted_core.py while only the core was drawn) merges the fingers of
    each device into one device of ng fingers (w, as, ad, ps and pd summed) under the schematic's name and
    subcircuit, and keeps all 144 of Magic's capacitors; signoff's pex check takes it as an extraction of
    the cell. The node probe of the LO gates needed the net as a port: GLP and GLN are now ports of
    trabim_core. The two forms differ: the kit's model divides the gate fringe capacitance by ng, so 24
    one-finger devices carry 24 times the fringe of one 24-finger device (a 72 um switch, Cgg at 1 GHz:
    118 fF as 24 devices, 91 fF as one, a small deck). The merged device is the form the kit's model is
    written for, as for the schematic; per finger, the gain at tt read 11.65 dB against 12.35 merged (both
    pre_layout=0).
30. **pre_layout: Magic brings the wiring, not the coupling of gate to contacts.** Magic's extraction
    writes pre_layout=0, with which the kit's model takes 9 nm off the overlap length and expects an
    extractor to add the gate-to-contact coupling. Magic's capacitance is the wiring outside the devices:
    0.86 fF from GLP to each of XP and XN. With pre_layout=0 the LO reached the gates 8 % stronger (0.204
    against 0.189 V peak at tt), and at ss_hot the IIP3 fell from -8.32 (S0) to -9.37 dBm, P1dB by 0.75
    dB. A smaller LO coupling cap only gave part back (8 um: -8.53, 8.5 um: -8.90 dBm at ss_hot). Fix: the
    extracted devices keep pre_layout=1, the kit's in-device estimate, and Magic adds the wiring: -8.27
    dBm at ss_hot with the 9 um cap.
31. **The drawn X node is 60 fF heavier than the plan's estimate, and the gain at ff_hot_bcs fell under
    10 dB.** C_X read 385 to 414 fF (S: 325 to 358) and the X pole 6.4 to 7.3 GHz: Magic puts 68 fF of
    wiring on XP against the 20 fF estimate, most of it between the Metal1 strips of the fingers (XP to
    the pair's source 17 fF, to OP and ON 10 fF each, to XN 9.5 fF), and the pair's 5-finger blocks
    leave their end drains unshared (33 against 28.5 um2 of drain area a side). The gain fell 0.4 to 0.46 dB
    at every corner, to 9.77 dB at ff_hot_bcs. The levers, each at ss_hot and ff_hot_bcs (gain there;
    IIP3 at ss_hot): loads of 10.2 um, +0.25 dB for -0.66 dB; LO coupling 9.5 um, +0.14 for -0.28 dB;
    buffer sinks of 240 and 320 um, nothing (the follower's gain is not gm-bound: 0.915 and 0.912);
    degeneration 16, 13.3 and 11.4 ohm (12.5, 15, 17.5 um), +0.25, +0.42 and +0.54 dB for -0.19, -0.32
    and -0.42 dB. Fix: Rdeg 11.4 ohm (17.5 um), 10.31 dB at ff_hot_bcs and -8.69 dBm at ss_hot; the
    IIP3 row stays open with that figure (note 26 and the review's case 1).
32. **What moved from the schematic, and why.** Each figure of the sign-off run that moved by more than
    0.3 dB (or 10 %) between S0 (schematic with the wiring estimates, degeneration 20 ohm) and the
    extracted core as signed off at the close of the layout work (make test, degeneration 11.4 ohm),
    with the step that moved it: "layout" is S0 against the extracted core at 20 ohm (a sign-off run of
    the same benches), "Rdeg" the rest. The table gives the range over the seven corners, and the corner
    named where one corner alone crosses. All three runs used the first two-tone bench and 2 ps steps in
    bench compression (note 41 corrects the one and halves the other's time).

    | figure | S0 | extracted | layout | Rdeg | cause |
    |---|---|---|---|---|---|
    | conversion gain, dB | 10.23 to 13.78 | 10.31 to 14.13 | -0.40 to -0.46 | +0.54 to +0.71 | layout: C_X (note 31); Rdeg: gm |
    | P1dB on transistors, dBm | -16.44 to -17.94 | -16.84 to -18.50 | +0.12 to +0.22 | -0.49 to -0.68 | the gain ahead of the output swing |
    | two-tone IIP3, dBm | -7.04 to -8.38 | -7.67 to -9.05 | +0.05 (ss_hot) to -0.78 (ff_hot_bcs) | -0.34 to -0.47 | layout: the X pole at the 2.45 GHz tones; Rdeg: the pair's a3 |
    | DSB noise estimate, dB | 5.34 to 7.62 | 4.99 to 7.41 | +0.18 to +0.23 | -0.45 to -0.50 | the gain ahead of the loads' noise |
    | LO rejection, worst of 30, dB | 61.4 | 60.45 | -0.33 | -0.62 | the pair's larger gain for the LO's coupling into X |
    | C_X, fF | 325 to 358 | 385 to 412 | +60 | 0 | wiring between the fingers (note 31) |
    | X pole, GHz | 7.50 to 8.44 | 6.54 to 7.63 | -13 % | +3 % | C_X |
    | DC-fit a3, A/V^3 (tt) | -0.102 | -0.136 | 0 | +33 % | degeneration |
    | X ripple at the LO rate, V (tt) | 0.035 | 0.027 | -24 % | 0 | C_X filters the LO's pulses at X |

    The gain-loss breakdown at tt (bench gainloss): X pole -0.76 to -0.97 dB, c from 0.88 to 0.87 (-1.07
    to -1.24 dB), the pair's and bleed's share -1.80 to -1.94 dB. Power, the bias loop's rows and the
    buffer's gain moved by less than the bounds.

## 4. The real-number model

The model `model/trabim_model.sv` and its bench, run by `model/run_model.sh` under Icarus and Verilator on
the hand-written test parameters `tests/cases/model_params_tt.txt` (not measured values).

33. **The LO's sign sampled on the 1 ps grid made IM3 of its own.** With a3 = 0 and the clip and limit
    moved 1000 times away, the two-tone read -80 dBc at 10 and 40 MHz, an intercept of +6 dBm, under the
    +10 dBm of the self-test (DR8). Cause: each LO edge moved to the next picosecond, a pattern that
    repeats every 100 ns, and its spurs land on the product bins. Fix: the sign is averaged over the step,
    its crossing placed by linear interpolation (exact on the trapezoid's edge): -157 dBc, +44.6 dBm. The
    IF phase moved by 0.44 degrees, half a step of the LO.
34. **The limit is not free at -34 dBm.** At the test values (V_lim 0.45 V, p 6, 13.3 dB) the limit
    alone, with a3 = 0, reads +8.0 dBm at -34 dBm a tone, a seventh-order product (slope 6.9 dB/dB); the
    model's IIP3 is -6.58 dBm where a3 alone gives -6.43. So the self-test holds the +10 dBm check with the
    clip and limit away, and checks the limit's slope (above 4 dB/dB) apart; a fit with p near 4 costs
    more of the intercept read at -34 dBm.
35. **Icarus took 33 s for the self-test.** Every real that a process reads goes through Icarus's VPI
    layer, and array elements read in a loop cost three times more (about 10 us a step, bench and
    model). Fix: the DFT's bins unrolled into scalars, the step's work in one loop, the step count a
    real, no function called in the model's path, the self-test's sweeps in 2 dB steps while the gain is
    flat, and the check with a3 = 0 at one level: 10 s (Verilator 1.8 s).
36. **c measured with OP and ON held read 17 % high.** The model bench first took c from the core's
    20 MHz output current with OP and ON held by ideal sources at their DC level: 0.852 at tt, and the
    model's gain came out 13.76 dB against the transistors' 12.39. The running mixer's loads and LO
    feedthrough at OP and ON take that share of the IF current. Fix: c from the core's IF current in the
    running mixer, its loads in place (0.728 at tt, the X pole and the pair's share inside it): the
    model's gain then reads 12.391 dB against 12.393 (bench model, tt).
37. **With the two-tone a3 and the clip, the limit has nothing left to do.** The two-tone a3 at tt is
    -0.210 A/V^3, 1.54 times the DC fit's -0.136 (corrected bench, note 41): with it and the clip at
    (1 - b) I_D the model compresses before the transistors, so the limit's fit runs to its upper bound
    (V_lim 2 V, where it plays no part) and the model's P1dB (-18.58 dBm at tt) is 1.48 dB under the
    transistors' (-17.10). The
    model's P1dB is the pessimistic one; the clip is the plan's, and no fit of the limit can give it
    back.
38. **The bleed sweep shows why the bleed is there** (make bleed-sweep, ss_hot, 1.08 V, schematic core).
    Under 60 % the on switch sits under its Vdsat at the LO peak (-284 mV with no bleed, -49 mV at 50 %):
    the loads' drop leaves the quad no room, and the gain falls from 12.4 dB at 60 % to 10.9 at 50 % and
    -26.6 dB with no bleed. The IIP3 read at low bleed (-2.6 dBm with none) is that of a crushed mixer,
    not a better one. From 60 to 70 % the gain gains 0.2 dB and the IIP3 1.7 dB (-10.3 to -8.6 dBm,
    corrected bench, note 41): the switches come out of triode; at 65 % (the design, b_eff 0.644 at ss_hot) the margin is +91 mV on the
    extracted core. The higher bleed lowers the starvation clip (DR3), which the sweep does not show.
39. **Two layouts built at once broke each other.** In the sign-off, the faults lo_phase_swap and
    bleed_multiplier each rebuild the layout (make layout) at the same time, and one build stopped in
    the kit's PCell library: it writes its preprocessed modules under fixed names in the temp folder
    (via_stack_code_pre.py) and deletes them, so the other run's file was gone. Fix: the layout script
    gives the library a temp folder of its own; three builds at once then write the same GDS.
40. **Slips of the model bench's first runs**, each caught by its loud failure: the deck edit that took
    the benches' own `.param vdd=...` away also took vsteer and vhold with it (ngspice: undefined
    parameter); a measure of the supply current appended at the first `.end` landed in `.ends trabim`,
    inside the subcircuit (unknown controlling source); the IF buffer's bench includes its cells one by
    one, not the top. Fix: only the vdd token is dropped, the measure follows the bench's last measure,
    and every cell include gives way to the corner's netlist.

## 5. The two-tone bench corrected

The bench twotone of sections 2 to 4 read the intercept from one run a level, 5 ns after the start. The
exploration runs of this note (E) are ngspice runs of the bench's own deck at ff_hot_bcs and tt on the
extracted core, with its run length, step, tone start or tone phases changed.

41. **The two-tone bench read the IF buffer's settling as third order.** At ff_hot_bcs the 10 MHz
    product read 9.6 dB above the 40 MHz one at -34 dBm (-47.4 against -56.9 dBc) and grew by 1 dB/dB
    from -40 to -34 dBm; no third-order term does either. Cause: the run starts from the DC operating
    point, the IF tones start at once and the LO shifts the core's DC output; both then decay through the
    buffer's coupling (6 pF, 80 kohm): the output's differential mean fell 0.81, 0.58, 0.41, 0.29 mV over
    successive 100 ns at -40 dBm, 0.71 a period. Over the 5 to 105 ns window this is a slow ramp, whose
    share of each bin falls as 1/f, most at 10 MHz, and it adds to the product or takes from it with the
    tones' phase. A run of 1.2 us at 2 ps settled to -52.74 dBc at ff_hot_bcs and -52.18 at tt (window
    1105 to 1205 ns), against -49.90 and -52.66 read from 5 ns: 1.4 dB of IIP3 lost at ff_hot_bcs, 0.24
    dB gained at tt. Fix: each level runs three times with the tones' phases at (0, 0), (120, -120) and
    (240, -240) degrees, which keep both products' phase and cancel in the mean any term linear in one
    tone (the tones' own start, and the gain's slow drift times a tone); a run with the tones off
    removes what the LO alone leaves (0.2 dB). It reads -52.71 and -52.20 dBc, within 0.05 dB of the
    long runs, its 10 and 40 MHz products within 0.05 dB of each other. Steps of 2, 5 and 10 ps read
    -52.71, -52.72 and -52.75 dBc, so the bench steps at 10 ps: its seven 105 ns runs take 2.5 min a
    corner, against 1.5 for the first bench's two at 2 ps. Not enough on their own: a raised-cosine start
    of the tones over 50 or 100 ns (the 40 MHz product 2.5 to 3 dB low), a straight line fitted over the
    window (it takes part of the one-cycle 10 MHz product: -51.6 against -52.2 dBc at tt), 1 nF on every
    bias net (0.4 dB), and a settling of 1 us (ten times the run). Conversion, compression and c read the
    tone itself, some 50 dB above the ramp's share, and are not moved. Bench compression steps at 10 ps
    too: P1dB -18.47 at ss_cold and -16.82 dBm at ff_hot_bcs, against -18.50 and -16.84 at 2 ps, in
    about half the time, which pays for the two-tone bench's longer runs in the sign-off.

    The corrected bench on the same circuit, against the first one (the sign-off runs before and after
    the correction; the model's IIP3 follows the transistors' within 0.03 dB):

    | figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs |
    |---|---|---|---|---|---|---|---|
    | IIP3, first bench, dBm | -7.67 | -8.69 | -8.87 | -7.92 | -8.53 | -8.43 | -9.05 |
    | IIP3, corrected, dBm | -7.89 | -8.65 | -9.04 | -8.27 | -7.86 | -8.36 | -7.62 |
    | IM3 slope, first bench, dB/dB | 2.87 | 2.98 | 2.93 | 2.92 | 2.66 | 2.96 | 2.44 |
    | IM3 slope, corrected, dB/dB | 2.97 | 3.00 | 3.00 | 2.97 | 2.97 | 3.00 | 2.97 |

    What it changes: the slope is 3.0 at every corner, so the intercept is read in the third-order
    region and the im3_slope row is met. The IIP3 is met at tt, ss_hot_rlow and ff_hot_bcs and short at
    the two cold corners, where the two-tone a3 is largest (-0.296 A/V^3 at ss_cold, -0.261 at ff_cold,
    against -0.210 at tt; bench model) and the gain highest (14.13 and 12.72 dB), and at the two hot
    1.08 V corners with high-resistance loads (ss_hot, ff_hot_wcs), whose drop leaves the switches the
    least room (RV1); with low-resistance loads the same corners meet it. The worst intercept is no
    longer at the least-gain corner, as notes 24, 26 and 31 read it, but at the most-gain one (ss_cold).
    A trade of gain for IIP3 common to all corners still meets the 10 dB floor at ff_hot_bcs first; what
    would close the row is a gain spread over the corners narrower than today's 3.8 dB, which the fixed
    50 uA reference and the load resistors' corners set.
42. **IIP3, attempt 4, with the corrected bench: still short, bound at ss_cold.** Eleven candidates (E:
    `make layout` on a scratch tree, then `signoff sim signoff/trabim.toml twotone conversion` at the
    seven corners on the extracted core) pulled the LO coupling cap (9 to 11 um), the loads (9.8 down to
    8.8 um), Rdeg (17.5 down to 12.5 um), the level of X (MF 1 to 3 fingers) and the switches (60 to 84
    um, replica scaled). The table gives the worst IIP3 and the least gain of each step that set the
    frontier (IIP3 at every corner 2.97 to 3.07 dB/dB in slope):

    | candidate | ss_cold, dBm | ss_hot, dBm | worst IIP3, dBm | least gain, dB (ff_hot_bcs) |
    |---|---|---|---|---|
    | as built | -9.04 | -8.65 | -9.04 ss_cold | 10.31 |
    | LO cap 11 um, loads 9.3 um | -8.70 | -8.60 | -8.70 ss_cold | 10.40 |
    | and Rdeg 14 um (14 ohm) | -8.47 | -8.39 | -8.47 ss_cold | 10.21 |
    | and Rdeg 12.5 um (16 ohm) | -8.33 | -8.27 | -8.33 ss_cold | 10.09 |
    | and switches 84 um | -8.34 | -7.89 | -8.34 ss_cold | 9.92, under the floor |

    Shorter loads, a lower X and wider switches free headroom: they move ss_hot and ff_hot_wcs by 0.35
    to 0.5 dB but ss_cold by 0 to 0.16, which is not headroom-bound (note 22) but set by the pair and
    the quad's commutation at cold. Only degeneration moves ss_cold, 1.2 dB of IIP3 there for each dB of
    gain at ff_hot_bcs, and the floor stops it at -8.33 dBm. Not taken into the design: still short, and
    at the 16 ohm point the gain floor keeps 0.09 dB. The row stays on signoff/pending at the built
    figures; the frontier of these levers is about -8.3 dBm at ss_cold, and closing it needs the gain's
    spread over corners narrowed (note 41), not another size. The scan found one limit of the layout
    script: the quad's three strap tracks are placed for 3 um switch fingers, and at 2.5 um they short
    GLP to ON (caught by the extraction's LVS); they would have to scale with the finger width before
    the switches change.
43. **Two record targets at once stopped one of them.** make model-sweeps and make iip3-extracted, each
    starting with make layout, ran together; signoff refused the second extraction of the core while
    the first held its folder, and model-sweeps stopped with nothing written. Fix: both asked of one
    make (`make model-sweeps iip3-extracted`), which builds the layout once; the refusal is signoff's
    guard of its folder, and it failed loudly, as it should.


## 6. IIP3 at every corner: the stack's voltages

The plan's section "Revision after the corners" and its reviews RC1 to RC9, lever by lever. "R" is the
sign-off run of this revision (`signoff run` on both configurations, the core extracted from its layout,
bias, loads and buffer schematic); "E" are runs of `signoff sim` on scratch copies, all seven corners on
the extracted core unless a corner is named. The frontier figure is the worst two-tone IIP3 plus the least
conversion gain over the seven corners; the table gives each lever's yield in order.

| step | least gain, dB | worst IIP3, dBm | frontier, dB | run |
|---|---|---|---|---|
| as built before the revision | 10.31 ff_hot_bcs | -9.04 ss_cold | 1.27 | the corners work's sign-off |
| lever 1: tails at the knee, loads 11.8 um, IREF fixed at 50 uA, Rdeg 11.4 ohm | 11.84 ff_hot_bcs | -11.02 ff_hot_wcs | 0.82 | E |
| lever 2: and I_R = min(I_cl, I_head) | 12.06 ff_hot_bcs | -9.05 ss_cold | 3.02 | E |
| lever 3: and Rdeg 36.7 ohm | 10.54 ff_hot_bcs | -7.49 ss_cold | 3.05 | R |

44. **Lever 1, the tails at their knee: alone it costs.** The tail level t = GB - Vgs(MT) now sits at the
    tail's Vdsat: MB 4.2u/0.3u (GB 60 mV lower), MT 600u/0.5u; the tails run -3 to +11 mV from PSP's vdss
    (rc9_tail_knee, R). The replica MN1 follows the tail's Vds through MN2 at 240u (offsets -22 to +10 mV,
    rc9_off_mn1), so the tail current stays within -2.3 to +2.2 % of 30 I_R (dr6_tail_ratio) and the long
    diode MK that made up for MN1's lower Vds is gone. X, VRF and VLO follow the tail down about 50 mV.
    With the reference still a fixed 50 uA the freed drop went to 20 % longer loads, which put 0.477 V on
    the high-resistor hot corners: -10.99 dBm at ss_hot and -11.02 at ff_hot_wcs (E), the plan's trial E3
    on the extracted core. The tail level's spread over the corners (14 mV) comes from MT's and MB's
    densities; a narrower MT (110 um) lowered it as much but spread it over 25 mV.
45. **Lever 2, the load drop held over the resistor corner.** I_R = min(I_cl, I_head), through two PMOS in
    series into the tail reference: MPC copies I_cl = V_cl / R_cl, V_cl = Vgs(MD) - Vgs(MVF), the Vgs
    difference of IREF's diode and a follower at a fifth of its density across rppd; MPS is driven by an
    OTA that holds the load replica RH, carrying one tail unit's copy, at 0.8 (VDD - S), S the X level's
    replica. Where the supply is short the servo binds and the loads take 0.40 to 0.42 V (0.31 to 0.39 V
    before) at every hot 1.08 V corner; I_cl binds at tt, ss_cold and ff_cold. V_cl rises with temperature
    (0.88 of the trial's 50 uA x 260 / rsh_rppd at ss_cold, 0.91 at ff_cold, 1.00 at tt, rc8_iref_ratio
    R). Two flatter levels were tried as standalone decks and not taken: a PMOS Vgs less an NMOS one held
    within 3 % over temperature, but follows the sf and fs corners one for one; a pair at 0.13 um held
    0.96 at ss_cold, with an estimated 7 % of mismatch spread. The clamp's slope costs little: at ss_cold
    the IIP3 moves 0.2 dB over -7 to +14 % of current (note 52), while each +10 % at the hot corners costs
    1.1 to 1.4 dB (E, schematic), which is the servo's to hold. Yield: frontier 0.82 to 3.02 dB (E).
46. **The servo's first cut did not start and rang.** From a supply ramp the tail was 100 % low at ss_cold
    and ff_cold and 5.8 % low at tt (bench servo, E): with I_R zero, RH carries nothing, hh sits at VDD
    and so does Y (RA and RB pull S up), the OTA's PMOS pair has no Vsg, and the compensation cap, tied to
    VDD, carried MPS's gate up with the ramp. And its phase margin was 18 to 30 deg at ss_hot, ff_hot_wcs
    and ff_cold: 0.6 pF put the OTA's pole near 1 MHz and the crossing on VBN's pole. Fix: CCS 3 pF to
    VSS, a weak pull-down MSU (an IREF copy, under 0.4 uA) on the OTA's output, the OTA's tail at I_cl /
    16 (3 uA): start-up error under 1e-4 % from a ramp, a zero state and an off state (bench startup,
    which now starts both of the bias's loops), phase margin 84 to 103 deg (bench servo, R).
47. **The tail reference's cascode had no room at the fast hot corners.** MN2 sat 34 mV into triode at
    ff_hot_wcs: VBN is 0.25 V there, and MN1's drain at the tail's 0.16 V leaves it 0.09 V. Fix: MN2's
    drain at dn, 0.1 V above VBN through RVB (rhigh) with a small diode MVB (0.34 uA) below VBN. RVB put a
    pole at 76 kHz into the servo's loop (phase margin -53 deg at ff_cold, E) until CVB (1 pF) bypassed
    it.
48. **The bleed reference's PMOS pair had a 7 mV window at ff_hot.** MP2, the replica cascode, sits at
    Vgs(MP1) - Vsd(MP1) by the wide-swing connection; at ff_hot MP1's Vgs is 0.46 V against PSP's vdss of
    0.21 V for MP1 and 0.24 V for MP2: the two together had 7 mV (MP2 -29 mV). A wider MP2 with its gate
    offset moved the window (its Vsg and vdss fall together in moderate inversion) and broke b_eff (0.60
    to 0.64). Fix: MP2's drain at dq, 0.1 V below VBP through RQ, with a small PMOS diode MPV at VBP, the
    NMOS side's trick: MP2 +39 mV at ff_hot_bcs, b_eff 0.636 to 0.651 (R). At ss_hot_rlow the bleed source
    and MN5 share 18 mV (VDD less the bleed cascode's 0.72 V of Vsg and the source's vdss): MC at 0.37 um
    splits them +17 and +10 mV. The diodes (MW, the OTA's MOC at 3 uA) sit under PSP's vdss at the hot
    corners by up to 37 mV; they are listed apart in dr7_bias_margin, their Vds being their Vgs (a diode's
    current is within exp(-Vds/VT) of saturation, under 1 %). dr7_bias_margin is now a gating row: +10 mV
    (MN5, ss_hot_rlow) to +57 mV (R).
49. **Lever 3, degeneration last.** Rdeg keeps its 17.5 um width, so every pair strap lands on both ends,
    and takes its value from its length (RDL in the layout script: 14.85 ohm an um plus 4 ohm of contacts;
    SN's end gained two straps so that each end has four); narrowing it to 5.9 um split SP and SN in LVS.
    34 ohm read 10.68 dB at ff_hot_bcs and -7.62 dBm at ss_cold (E); 36.7 ohm (RDL 2.2 um) reads 10.54 dB
    and -7.49 dBm (R): every corner's IIP3 is -6.32 to -7.49 dBm, the gain 10.54 to 12.75 dB, the
    transistor P1dB -15.58 to -17.05 dBm (R). The drawn core grew to 151 x 93 um. Yield: frontier 3.02 to
    3.05 dB; the gain spread over the corners narrowed from 3.8 to 2.2 dB.
50. **Review rows that followed the stack (RC6, RC9).** core_gm (13.6 mS) failed by construction: the tail
    current now follows 1/R, so a1 is least where the loads are high (10.79 mS at ff_hot_wcs) while 10 dB
    needs most where they are low (11.69 mS at ff_hot_bcs). Its rule, what 10 dB needs at the weakest
    corner, now gives one bound a resistor corner: 9.8 mS for typical and worst-case loads, 11.7 mS for
    best-case ones (signoff/trabim_core.toml, derivation beside the rows); the gm bench holds OP/ON at the
    loads' drop, read on its second copy of the mixer. dr4_x_min became the pair's Vds at the lowest X, at
    least 0.172 V: it read 0.169 V at ff_hot_bcs until S rose 14 mV (MF 3 fingers), now 0.183 to 0.197 V.
    Bench startup's IREF step no longer moved the tail (IREF reaches I_cl only through Vgs(MD), 1 % for 5
    %): the step is now 2.5 uA more through MVF.
51. **Lever 4, measured and not taken.** Both on an intermediate design (E: Rdeg 40 ohm by the netlist's
    width, RH 103 um). A MIM shunt of 120 fF at each switch gate with the coupling at 12 um (the LO at the
    gates following the capacitor corner): +0.09 dB at ff_hot_bcs, -0.01 dB at ss_cold. Half the X nodes'
    wiring capacitance (34 fF a node, Magic's values halved in the netlist): +0.21 dB at ff_hot_bcs, -0.04
    dB at ss_cold, +0.17 dB of frontier; it would need the quad and pair strips redrawn. With the targets
    met by the first three levers, neither was taken.
52. **ss_cold and the current (RC1, RC8).** Twotone at ss_cold on the final circuit with R_cl scaled (E):
    I_R 37.2, 40.1 (as built), 43.0 and 45.7 uA read -7.63, -7.49, -7.40 and -7.42 dBm, and 12.39, 12.75,
    13.05 and 13.29 dB. Of the two readings of the earlier reference sweep (ss_cold flat within 0.2 dB
    from 40 to 50 uA, or 0.34 dB lost at +10 %), the first holds: no loss up to the trial's 45.5 uA at
    ss_cold, 0.07 dB given away by the clamp's 0.88.
53. **Bench traps of the servo bench.** The loop closes inside trabim_bias, where no deck can put a source
    in series, so bench servo is a command (benches/servo.py) that moves MPS's gate onto its own net in
    the corner's netlist. `{$p_v}.tv` reaches a vector of another plot where `$p_v.tv` reads as one
    variable; a flag made by `let` stays in the plot that made it, so flags across analyses are `set`; `c`
    and `e` are ngspice constants, not free vector names; a `foreach` list built from an empty variable
    gets an empty item: lists are built with `set x = ( $x item )`. Where the clamp binds, the servo's
    loop is open by design, so the bench reads its margin with I_head lowered to I_cl / 1.1 by the OTA's
    target Y held higher (a fixed sink at the replica's bottom latched the bias off at ff_cold); raising
    I_cl instead took ff_cold to twice its current, a state the mixer never reaches (8 deg there).
54. **The crossings on the new bias** (`make crossings`, run X of the review table, extracted core). The
    corners issue's three crossings and two for the bias's limbs, 1.32 V at -40 C and 1.08 V at 27 C,
    where the clamp and the servo meet. Every gain, IIP3 and start-up holds; the bench startup's clamp
    step at tt_108 hands the tail to the servo (the step takes I_cl past I_head), which pulls it back over
    microseconds: 72 % of the 3.8 % step stands above the final value first. That is the limbs' crossing,
    not ringing (the servo's margin there is 97 deg); the row bias_step_overshoot is held at the corners
    where the clamp binds.

    | figure | ss_cold_bcs | tt_wcs | tt_bcs | ss_cold_132 | tt_108 |
    |---|---|---|---|---|---|
    | conversion gain, dB | 12.27 | 12.35 | 11.89 | 13.45 | 11.73 |
    | two-tone IIP3, dBm | -7.48 | -6.30 | -6.38 | -7.07 | -6.92 |
    | IM3 slope, dB/dB | 2.99 | 2.99 | 2.98 | 2.98 | 3.01 |
    | I_R over 50 uA x 260 / rsh_rppd | 0.84 | 1.03 | 0.97 | 0.95 | 0.96 |
    | loads' drop, V | 0.346 | 0.429 | 0.406 | 0.386 | 0.407 |
    | tail current from 30 I_R, % | -2.1 | +0.1 | +0.3 | -1.4 | -0.2 |
    | least bias margin held, mV | 31 | 58 | 55 | 57 | 38 |
    | servo phase margin, deg | 99 | 97 | 97 | 97 | 97 |
    | IF buffer gain | 0.924 | 0.928 | 0.926 | 0.935 | 0.922 |
55. **Review pass: one bench for the bias's start-ups, one rule for "the clamp binds".** The servo bench
    ran the same three start-up transients as bench startup; bench startup now starts both loops (its zero
    state holds vs, hh and IREF at 0 V too, and an off state has MPC and MPS off), and row servo_startup
    reads its off state. Bench startup's first rule for the binding limb, the lesser Vds of MPC and MPS,
    called the clamp binding at tt_108, where both limbs carry nearly the same current, and voided the run
    on its step check; both benches now call the clamp binding where the OTA is railed (vs under 50 mV).
    The servo bench first lowered I_head with a fixed sink at the replica's bottom: at ff_cold the bias
    then settled off (I_R near zero), since with I_R zero the sink still holds hh under Y; holding Y higher
    instead has no such state (phase margin 94.9 deg there, 84 to 103 at the seven corners).
56. **The bleed sweep's point with no bleed fails** (make bleed-sweep). With all the tail current in the
    switches and loads the mixer is crushed, and the model's input sweep finds no 1 dB point by 0 dBm; its
    bench stops, and the record shows the point as failed; the other seven points are in the record.

## 7. Power-down and wake-up

The plan's section "Beyond the specification", item 1, with reviews RC3 and RC4. "P" is the sign-off
run of this work (`signoff run` on signoff/trabim_core.toml, and on signoff/trabim.toml with `--only
spec`); "E" are runs of `signoff sim` and of scratch decks on the working cells, seven corners unless a
corner is named.

57. **The first wake-up did not start the bias within 2 us.** First cut: the PD switches, and a wake pulse
    (0.55 us) across RISO, the pair's gate-bias rhigh and the buffer's. From the power-down state at tt,
    GB rose through MST alone (0.05 V at 0.2 us, 0.36 V only at 0.8 us), VBNC came up after the pulse had
    ended, and VRF crept up through RISO: 0.65 V of 0.72 at 2 us, the loads' node still at VDD at 1.5 us
    (E). Cause: in the zero state MN2's gate GB is low, so I_R reaches VBN only through RVB (3 uA at
    ss_cold), and MST, with VBN near 0.35 V, gives GB a few uA into about 4 pF. Fix: the pulse also shorts
    RVB (I_R straight into VBN) and ties GB to VBN, so that MN2 conducts as VBN rises; the bias stands
    within 0.2 us at ss_cold, and the tail current at 2 us is within 0.5 % of its value at 4 us at every
    corner (E). The pulse is rhigh's RC, 0.5 Mohm and 2 pF, 0.51 us at ff_hot_bcs to 1.36 us at ss_cold
    (P): long enough for the bias, the gates and the loads' drop under the buffer's held gates, short
    enough to end well before 2 us. The plan's few hundred ns would end at ss_cold before the tail current
    runs: 0.25 mA of 1.18 mA 0.5 us after PD falls (E).
58. **The off current was 11.9 uA at the fast hot corners.** With PD high at ff_hot_bcs (E): each IF
    buffer's sink (160 um at Vgs = 0) leaked 3.4 uA from VDD through MC and MF, whose gates sat at VDD
    through RB, and MN5, the VBPC sink, leaked 3.3 uA from VBPC's pull-up. Fix: RB's supply end through a
    PMOS that opens in power-down and the buffer's gates pulled to VSS, so three devices stand off in
    series; MN5 and its diode MW on source switches at MN5's 4:1, so that the switches' drop cancels in
    the mirror's ratio. The drop itself comes off MN5's Vds: at 8 um MZ7 took 3 mV of its margin at
    ss_hot_rlow (dr7_bias_margin 7.0 mV, E), at 32 um under 1 mV (9.3 mV). 1.94 uA at most at the fast hot
    corners, 0.05 uA at tt (P).
59. **The PD threshold sat at 0.35 V.** The first cut drove the IREF switch MIR from the pin itself; it
    opens once PD comes within |Vtp| of IREF's 0.7 V, well before the inverter turns, and the pull-downs
    too began to conduct below the inverter's threshold. Fix: all of them take PDI, the pin's level
    restored by two inverters, and the buffer takes PDI as well; the threshold is 0.55 to 0.68 V over the
    corners (P, bench powerdown's DC sweep).
60. **A wake-up read at coarse steps was 0.33 dB off.** Bench wakeup lets the bias settle at steps of up
    to 10 ns; with the RF and LO started at 1.995 us and no limit on the steps after it, the window read
    11.83 dB against 12.16 dB settled at tt, from the steps alone (E). A source on its own node with a
    breakpoint every 5 ps from 1.995 us holds the window's steps: 12.164 dB against 12.161 dB, in 51 s for
    that run; breakpoints every 2 ps cost 120 s for the same figure within 0.002 dB.
61. **Where the wake switches sit.** The switches across the pair's gate-bias rhigh are in the bias, wired
    at the top to the core's ports GP and GN, so that the drawn core is untouched; the buffer's are in the
    buffer. Each is one device: NMOS at VBN's level (0.26 to 0.45 V), where it conducts from 0 V up; PMOS
    at VRF's (0.65 to 0.77 V), where it conducts once the node passes about 0.5 V and RISO and the rhigh
    carry the climb below it; PMOS at the buffer's gates, whose source is VDD. The first cut's
    transmission gates (with a NOR for the pulse) read the wake-up gain within 0.005 dB of these at every
    corner (E). In operation the PMOS switches have one level at both ends and the NMOS ones sit off with
    their gates at VSS, so they add their off capacitance and no current; the conversion gain at tt moved
    by -0.002 dB with all of them in place (E). The floor plan of the drawn bias must put the pair's
    switches beside the core's gate-bias ends.
62. **The power-down devices cost simulation time.** The first cut added 43 devices (transmission gates, a
    pull-down or pull-up on every bias node, a NOR for the pulse), and every bench ran 62 % longer:
    conversion at tt 34.9 s against 21.6 s, the same 30,491 time points, so the cost is the devices'
    evaluation. Single-device switches, a NAND for the pulse, and pulls only on gate lines that would
    otherwise float or leak (ir, VBN, GB, VBNC, VLO, vw, vs; mpd, vq, VBP, VBPC) left 35, for +31 % (E).
    The gate-level row of bench powerdown holds the choice: without their pulls, vq and GB sat 18 to 130
    mV from their rails and vw rose to VDD.
63. **The IREF switch took 0.1 V of the reference's room.** MIR, in series with IREF's diode, put the pin
    at 0.70 V at ss_cold, 0.38 V under VDD for the reference's PMOS mirror (rc3_iref_headroom, E). Its
    n-well on VDD gave it 0.38 V of back bias; with the well on IREF and 20 um, the pin sits 0.46 V under
    VDD at least (P).
64. **Bench slips that a read-only review found.** Bench powerdown's threshold measure compared the swept
    current with a one-point vector, which ngspice reads as a second waveform; a WHEN measure in bench
    wakeup took `from`, which WHEN ignores (it held only because the current was under 10 uA before PD
    rose); and the loops over nodes used `meas`, which keeps an old value when it fails. The threshold now
    compares with a number, the entry time uses `td`, and the loops read each vector's last point. The
    gate-level check gained GLP, GLN, oa, WK, WKB and PDI. A second reading of the diff added checks
    that void a run whose premise fails: bench wakeup's operating point must be the power-down state
    (under 100 uA) and its pulse must end before the window; bench powerdown's sweep must start with the
    mixer on (over 1 mA at PD = 0).
65. **The crossings with the PD pin** (`make crossings`, now with benches powerdown and wakeup; extracted
    core, on the build of run P). Gain, IIP3, start-up and the servo's margin read as in note 54 (the same
    two rows miss there for the same reasons: the clamp step at tt_108 and I_R at tt_wcs, rows held at
    other corners). The power-down rows hold at every crossing; the OTA's diode node oa, which has no
    pull of its own, is the farthest gate line from its rail, 16 mV at ss_cold_132 (20 mV allowed).

    | figure | ss_cold_bcs | tt_wcs | tt_bcs | ss_cold_132 | tt_108 |
    |---|---|---|---|---|---|
    | conversion gain, dB | 12.27 | 12.34 | 11.89 | 13.44 | 11.73 |
    | two-tone IIP3, dBm | -7.48 | -6.30 | -6.37 | -7.06 | -6.92 |
    | supply current with PD high, uA | 0.0005 | 0.054 | 0.054 | 0.0013 | 0.050 |
    | farthest gate line from its rail with PD high, mV | 8.4 | 0.3 | 0.3 | 16 | 0.2 |
    | PD threshold, V | 0.548 | 0.622 | 0.622 | 0.677 | 0.558 |
    | wake pulse, us | 0.67 | 1.18 | 0.58 | 1.36 | 0.85 |
    | gain 2 us after PD falls less settled, dB | 0.000 | 0.013 | 0.000 | 0.006 | 0.007 |
    | IREF pin under VDD, V | 0.461 | 0.669 | 0.669 | 0.701 | 0.549 |
66. **CI took 39 minutes.** `.ci/run` on a clean clone of this work's first commit: 2342 s, of which the
    mixer's spec rows 939 s and its faults 1365 s. signoff shares -j equally among a configuration's
    planted faults: at 8 on 8 cores each of the three got two jobs, and the bleed fault's model bench
    (5.7 min a corner, 31 % longer with the power-down devices, note 62) ran two corners at a time in
    four rounds, while the two short faults ended after 2.3 min and left six cores idle. make test now
    runs the mixer's sign-off at three jobs a core (JOBS, -j 24 on 8 cores), which keeps every core
    busy through the faults; the figures are the same.

## 8. The loads, the IF buffer and the bias drawn

The plan's section "Beyond the specification", item 1: each block drawn by its own script
(`layout/trabim_load.py`, `trabim_ifbuf.py`, `trabim_bias.py`) and signed off alone
(signoff/trabim_load.toml, trabim_ifbuf.toml, trabim_bias.toml); then the whole mixer on the four
extracted blocks. "L" is the sign-off run of this work (`.ci/run` on a clean clone: `make test`, which
runs `signoff run` on the four blocks' configurations and on signoff/trabim.toml with the faults, seven
corners); "E" are runs of `signoff sim`, `signoff run` on one block's configuration or on
signoff/trabim.toml with `--only spec`, and scratch decks while drawing.

67. **The loads' fingers: two of 2 um, not four of 1 um.** Each load is drawn as parallel fingers, placed
    D A B D [cap] D B A D about the axis, so both loads' centroids sit on it. In the kit's model (E, a
    scratch deck at 0.53 mA), two fingers of 2 um in parallel read 0.29 % under one resistor of 4 um, at
    every resistor corner and at -40, 27 and 85 C; four of 1 um read 0.87 % under. Two fingers a load keep
    the error under the loads' own 2 % row. layout/extracted.py merges the fingers into one w=4u device,
    so the extracted netlist does not carry the 0.29 %.
68. **Kit rppd dummies stopped the extraction.** layout/extracted.py dropped shorted MOS dummies but
    stopped on the dummy resistors ("resistors with no schematic device: VSS VSS VSS"). A first detour
    drew the dummies as plain salicided poly, which failed DRC (Sal.d, the SalBlock against unrelated
    poly) and then LVS (a PolyRes body without EXTBlock is no device). Fix: kit rppd dummies, both ends on
    VSS, and layout/extracted.py drops a resistor whose two ends are one net, as it drops a shorted MOS.
69. **LVS, not the loads' row, catches a load a finger short.** The fault load_finger draws xrlp without
    its right-hand finger. LVS merges parallel resistor fingers and compares their width ("xrlp is rppd
    W=4 L=11.8 in the schematic and W=2 L=11.8 in the layout"), and the extraction stops on the same
    mismatch, so the row load_rdiff never sees it. A finger left out, one too many or one on the other
    output moves the row's ratio by 17 to 50 % (E), far past its 2 %; LVS stops each first. The fault
    names lvs as what catches it; its build redraws the layout alone.
70. **signoff's LVS refuses the kit's isolbox.** The buffer's followers sit in isolation boxes (bulk on
    source). signoff hands the cell to the kit's KLayout deck for its isolbox, and its schematic reader
    then stops: "xicp uses isolbox, which is neither a defined subcircuit nor a device of the kit" (the
    kit's diodes.lib defines it, and the benches simulate it). The kit's deck, run once outside signoff
    (E), finds the four boxes but leaves each one's n-well terminal a net of its own. Fix: none in the
    design; the item is open as a tool item (signoff/pending). The buffer's extraction matches the layout
    against the schematic less the four isolbox lines (Magic finds the p-well under each box, the
    device's bulk), and layout/extracted.py puts the four boxes back from the schematic.
71. **The buffer's devices sat too near their boxes' edges.** DRC: nmosi.b and nmosi.c (an active inside
    an isolbox needs 1.24 um of buried-layer enclosure and 0.39 um from the n-well ring). Fix: each device
    0.6 um inside its p-well, its tie beside it; the box is the kit's PCell turned a quarter so that its w
    runs along the fingers.
72. **The buffer's outputs saw different wiring.** First cut: IFP 14.3 fF to VSS, IFN 18.2 fF, from the
    order of the tracks over the shared sink row (ABBAABBA). Fix: IFP's tracks at 2 and 6 um, IFN's at 4
    and 8, each beside a VSS track; the two sides now agree within 0.05 fF (E).
73. **The buffer's bench printed a gain of zero.** `ac lin 1 {fif} {fif}` inside `.control` is not
    expanded by ngspice: the run swept nothing and a_buf printed 0 with no error line. Fix: the frequency
    written as 20meg. A zero would have failed the row, not passed it.
74. **The bias's RH read 2 % high in twelve-micron segments.** Each rppd segment's two ends add about
    35 ohm; nine segments of RH (108 um) added 2 %, and I_R fell 1.5 % at the hot corners, where the load
    replica sets it. Fix: RH in two segments of 54 um beside the rows; the bias's row is within 0.2 % of
    the schematic at every corner (E). The rhigh resistors keep their short segments (each end about 160
    ohm, 1 % on RA, RB, RVB, RQ and RWD): RA and RB move together, so the servo's target does not, and the
    wake pulse is 0.9 % longer.
75. **The bias's first plan was 128 um tall against 105.** Every net's Metal3 trunk stood in one column
    at the right, so every Metal4 track ran there and no two nets shared a track height. Fix: each trunk
    near its pins, tracks sharing a height where their spans leave room, resistor segments about 12 um.
    The first cut computed that plan (a search for each trunk's x, tracks assigned from the left edge),
    which is a router; the script now holds it as the designer's tables (rows' y, a line of nets a
    Metal4 track, each trunk's x, each cap's place), with checks that stop on a track or trunk that
    misses a pin, and draws the same GDS (KLayout's XOR, every layer: no difference, E). One label moved
    by 5 nm on the way: its track's midpoint fell on half a grid step, and labels now round half up.
76. **Two one-segment resistors were shorted.** RCL and R4 had both wiring stubs at the same x: LVS found
    1 rppd against 3. Fix: the two stubs side by side. The other first-cut DRC findings (pSD gaps between
    PMOS of unequal width, a 0.01 um well jog against the buried-layer rule, a PMOS in a well with no tie,
    implants between resistor chains, small Metal1 and Metal4 areas) each took one drawing change.
77. **The extracted bias tripled every transient bench.** Bench conversion at tt took 133 s with the four
    blocks extracted against 40 s with the core alone; the loads and the buffer added nothing, the bias
    all of it (E, one block extracted at a time). Its 1271 capacitors, 1133 of them between two signal
    nets, were the cause: without them the run took 7.3 s against 23.6 s in a 10 ns scratch deck, and
    729 of them, each under 0.1 fF, hold 0.9 % of the bias's capacitance. Fix: layout/extracted.py drops
    every capacitor under 0.1 fF, as Magic's own threshold would (the core loses 0.2 % of its
    capacitance, the loads 1.0 %, the buffer 0.2 %); the bench takes 55 s, and the gain reads 12.128 dB
    against 12.127 with every capacitor (E).
78. **The LO leakage's worst sample moved from 59.64 to 61.37 dB.** Run L against run P, the only row of
    the specification that moved by more than 0.06 dB. The 30 samples are other draws, not another
    circuit: the extracted bias holds 52 resistor segments where its schematic has 14 resistors, and
    the buffer and loads other instances too, so the fixed seeds hand the devices other mismatch values.
    The same bench with only the core extracted (E, signoff sim at tt, 30 samples) gives run P's 59.64
    dB again (sample 20); sample by sample the two runs correlate at 0.34, and their means, 68.4 and 69.3
    dB with a spread of 4.3 and 4.2 dB, lie within one standard error of their difference (1.1 dB). Fix:
    none; the row holds 26 dB over its 35 dB in either draw.
79. **The drawn bias lengthens the wake pulse by 3 to 5 %.** Run L against run P: 0.89 us at tt (0.86),
    1.42 us at ss_cold (1.36), 0.53 us at ff_hot_bcs (0.51). RWD is drawn as 15 rhigh segments whose
    ends add 0.9 % (note 74), and its chain carries 128 fF of wiring, 34 fF of it on pd2, against the 2
    pF MIM cap that sets the delay. The wake-up row reads the gain 2 us after PD falls and holds
    (0.026 dB at most, ss_cold). Three of the project's rows move by more than 10 % while staying at the
    transients' own resolution, under a thousandth of their 1 % bound: the tail current after start-up
    from power-down and after two toggles, 0.0001 to 0.0004 % of its operating point (run P 0.0000 to
    0.0003 %), and the bias's start-up at ss_cold, 0.00024 % at 20 us (under 0.0001 % in run P). Fix:
    none needed.
80. **The bleed fault stopped at its build.** signoff planted bleed_multiplier in a copy and ran its build
    (make layout): the core's script refused to write the GDS, "trabim_core ... leaves its floor-plan
    outline", since the fault's extra source blocks take a row of their own above the core's outline
    (104.4 um against 91.4 um), and the floor-plan check in layout/draw.py came after the patch was
    written. A build that fails is no catch. Fix: the patch raises the core's outline in the floor plan
    with the row, as a designer who drew the slip would have had to; the copy builds and the model bench
    runs on the core with the 52 of 60 units (E, the patched script and extraction: xmb1 and xmb2 of
    w = 520 um).
81. **CI took 27.6 minutes on the drawn blocks.** Every bench runs on the four extracted blocks, and the
    mixer's sign-off alone would have passed the 30 minutes: at -j 8 its rows took 1488 s (E, with
    --only spec) against 939 s in the CI run of note 66, and in this work's first CI run bench
    compression (seven corners, 2 dB steps from -40 dBm) took a quarter of the rows' time and bench
    model, which runs the twotone and compression decks itself at each corner, two fifths. Three
    levers, none of which moves a figure of the transistors by more than 0.03 dB: the rows iip3_transistors, im3_slope,
    p1db_transistors and rv1_if_swing_m20 take the figures that bench model prints from those decks, so
    that each deck runs once a corner (benches twotone and compression stay for make demo); bench
    compression's deck skips -38 to -24 dBm, which no figure reads (P1dB -15.55 dBm at tt, bracketed by
    -16 and -14 dBm as before; the model's fit, on -22 to -14 dBm in place of -22, -19, -17, -15 and -13
    dBm, moves its P1dB by 0.07 dB at most, at ss_hot, where V_lim is fitted); and
    layout/extracted.py drops each resistor body's floating net, which Magic ties to ground through 1e15
    ohm, with its capacitors (89 fF in the bias, nearly all to VSS; the gain moves by 0.0005 dB). Run L:
    1656 s, of which the layouts, the model's self-test and the four blocks' sign-offs 81 s, the mixer's
    rows 903 s and its three faults 672 s, the bleed fault's seven model benches the longest. A fourth
    lever was measured and not taken: the bias's rhigh and rppd chains merged into one device each (52
    segments into 14) run each bench 18 % faster (E, three runs each), but drop the contact heads that
    the drawn segments add, about 160 ohm a head on rhigh (note 74).
