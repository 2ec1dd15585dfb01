* trabim_bleed: the current-bleeding sources of Trabim.
* A cascoded PMOS current source a side injects 60% of the tail current (0.9 mA of 1.5 mA) into the
* quad's source node, so the switches and loads carry only 0.6 mA. The source's gate is VBP and the
* cascode's VBPC, both from trabim_bias's wide-swing PMOS mirror; the cascode keeps the source's Vds fixed
* while X moves with the LO, and gives X a high impedance so the RF current stays in the switches.
.subckt trabim_bleed XP XN VBP VBPC VDD
* Bleed sources: 3 units of 12 fingers of the bias's 10 um x 0.5 um PMOS unit (25 uA a finger), so
* 3 x 0.3 mA = 0.9 mA = 18/30 of the tail by finger count; L = 0.5 um for output resistance and matching,
* |Vgs| about 0.56 V at tt. The m = 3 units are one device: they share one mismatch draw, which the kit
* scales by 1/sqrt(m w l), so its spread is that of the whole 360 um device; the two sides, which must
* match each other, are separate instances. m is the mirror ratio's multiplier.
xmb1 BP VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12 m=3
xmb2 BN VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12 m=3
* Cascodes: minimum length and only 60 um (6 fingers, |Vgs| about 0.62 V at 0.9 mA) since their drain is
* on X: about 33 fF there. They hold the sources' Vds near 0.27 V.
xmc1 XP VBPC BP VDD sg13_lv_pmos w=60u l=0.13u ng=6
xmc2 XN VBPC BN VDD sg13_lv_pmos w=60u l=0.13u ng=6
.ends trabim_bleed
