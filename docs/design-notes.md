# Trabim design notes

Each design failure met on the way, with its cause and its fix, in the order they were met. Figures are
from ngspice runs at tt unless a corner is named; "conversion" and the other names are the benches of
signoff/trabim.toml, run by `signoff sim` while designing and by `make test` for the figures of the README.

## First cut of the whole mixer (issue 2)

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
