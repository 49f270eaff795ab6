# Block measurements: a target in band 0 alone was called out of range

**Seen.** The model bench at the slow and cold crossing (ss, -40 C, 0.665 V) stopped with
"4.0 GHz is not within bands 0..63: f(0) = 3.994e+09", although band 0 at code 1023 read
4.148 GHz, so 4.0 GHz lies in band 0 near code 530.

**Cause.** The band locator of the block measurements took band 0's mid code as the top of the
DCO's range, and a crude fraction of band 32 as its bottom. A target above band 0's mid code (or
below band 63's) was refused, though the band's fine range holds it.

**Fix.** A target above band 0's mid code and below its top is placed in band 0, and one below
band 63's mid code and above its bottom in band 63. Band 63's bottom is taken from band 0's upper
half, since each band's row is the same line scaled. Between the ends, 1/f is interpolated over
bands 0, 32 and 63. Only a target outside every band fails. A band move that would leave 0..63
measures no band twice. Unit tests cover both ends, the normal case and targets outside the range
on made-up tables. The bench has not been run at the slow and cold crossing since this change,
because that run also needs the control logic's search to end on band 0.
