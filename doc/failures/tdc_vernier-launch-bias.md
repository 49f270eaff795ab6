# tdc_vernier: bias from a weaker launch latch

**What failed.** To drop the prefix stages, the 3-LSB bias was first made by a weaker pull-up in the
fast line's launch latch (the series P pair at 8, 6, 5 and 4 fins against 16). At tt the bias from
the crossing times was 1.5, 2.7, 3.8 and 5.4 LSB, so a fin moved it by more than 1 LSB. The slow edge given to the first fast
stage also left an odd and even ripple of about 0.1 ps in t_res along the line, and the first code
came out 0.2 ps narrow (scratch bench of the Vernier alone, schematic netlist, 1 ps step).

**Cause.** The bias rested on the slope of one weak edge, not on a ratio of line stages.

**Fix.** Both launch latches are equal, and a head stage sits between the fast line's latch and its
first stage. It is a slow-line stage with 11 launch fins in place of 14, so it delays the fast line by
about tau_s and the bias is tau_f/t_res + 1 plus the arbiters' common offset: 3.12, 3.26 and 3.25 LSB
at tt, ss and ff (slope fit of eight conversions). A zero residue reads 3 and a residue of -1 ps reads
2 at every corner. The head stage costs 4 transistors where the prefix cost 60.
