# Flow: synthesis of the control logic stopped in abc

**Seen.** The stock OpenROAD flow on `adpll_ctrl` (asap7, flow settings as delivered by the
platform) spent over 5 min of one core in `yosys-abc` during synthesis without finishing, and it
was stopped. The abc run was the generic one inside Yosys's `synth -run fine:`, ahead of the
flow's own mapping to the kit's cells. A scratch Yosys run of the same steps with the flow's
Kogge-Stone carry map (`platforms/common/lcu_kogge_stone.v`) hung at the same point, while one
without it finished the whole synthesis in about 15 s.

**Cause.** The flow adds the Kogge-Stone map by default (`SYNTH_OPERATIONS_ARGS` unset). The
generic abc script (`&fraig -x`, `scorr`, `dc2`, `&dch -f`) had not finished after 5 min on the
prefix trees that the map builds from the logic's wide adders and multipliers. With `-booth` in
place of the map the same pass also ran past 90 s and was stopped.

**Fix.** `flow/config.mk` passes `-noabc` with the Kogge-Stone map, so Yosys skips its generic
abc pass and the flow's own abc (its speed script against the slow Liberty) maps the logic once.
Synthesis then takes about 56 CPU-s.
