# tdc: the select of the count below still conducted on its tap near the lock point

**Seen.** The `model` bench at tt (development run of de39fd7, block measurements on the
schematic) reads a widest code of 1.32 LSB and a gain through zero of 0.974 from its five
conversions near zero, where the clean-clone CI run of 06ac0fa read 1.01 LSB and 1.014. The
conversions read the figures below (interval at the TDC and residue at the Vernier's inputs, ps).

| interval | count | fine code | residue |
|---|---|---|---|
| 19.13 | 0 | 11 | 19.05 |
| 24.09 | 1 | 5 | 5.10 |
| 29.09 | 1 | 6 | 8.84 |
| 34.01 | 1 | 9 | 13.81 |
| 39.13 | 1 | 11 | 18.83 |

Within count 1 the residue follows the interval one for one from 29.09 ps on, but the conversion
at 24.09 ps reads about 1.3 ps more than that line gives (3.85 ps).

**Cause.** At 24.09 ps tap 0 had just met the sampling edge, so its latch resolved late. The same
conversion's deck, rerun with the node times saved, read the strobe open at 562.6 ps, tap 4 at
569.5 ps, the select of count 0 falling at 572.6 ps and the select of count 1 rising at 575.8 ps,
then tap 5 at 589.7 ps, the mux node falling at 596.3 ps and res_a at 613.2 ps. For 3 ps the
stack of count 0 conducted on tap 4 while its select was still high and pulled the mux node part
of the way, so res_a left early. The stacks are now 3 and 6 fins in place of 1 and 1, so the same
overlap moves the mux node further (reasoned, the old sizes were not run on this deck).

**Tried.** With 3-fin pull-downs in the one-hot gate (from 1) the select of count 0 fell at 568.6 ps,
before tap 4, and the residue read 3.4 ps. The select of count 1 then rose at 588.0 ps, 12 ps later,
because the gate's inputs carry more load, which is the edge that the ss case needs early (see
"tdc: 6-fin select devices made a late select miss tap j+4 at ss"). It was not run in the `tdc`
or `model` benches.

**Open.** A gate that falls fast without slowing the next select's rise, or a strobe that opens
after the previous count's select has fallen, is still to be found. The mismatch deck of
`tdc_mc` drives the selects from sources, so it does not see this overlap.
