# Flow: the stock flow stopped at once inside `make test`

**Seen.** In a clean-clone CI run of 6b4cbd0 the `flow` bench failed after 0.4 CPU-s: the
flow's make found no rule for `2_1_floorplan.sdc` while synthesis had not started. Run by
`signoff sim` from a shell the same bench had finished the flow.

**Cause.** `make test` starts the sign-off run with `-j2`, and the bench passed its environment
on to the flow's make, MAKEFLAGS and the jobserver with it. The flow's stages then ran out of
order.

**Fix.** The bench drops MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEFILES and MAKEOVERRIDES from the
flow's environment. Run under `make -j2`, the bench then went through synthesis and floorplan
into placement (development run, stopped there).
