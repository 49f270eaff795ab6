# Model: the ss and ff models carried the typical code and clear delays

**Seen.** The model bench's fit gave every corner the code delay (20 ps, fine register and DAC
after the ref edge) and the clear delay (200 ps, TDC clear after ref's falling edge) of the
typical parameter set, though the rows built on them were called fitted at each corner.

**Cause.** `fit.design()` returned the typical set for the figures that no block measurement gave,
and the two delays were among them.

**Fix.** Both delays are measured at each corner in the block measurements that the model and
loop benches already make, with no run added. The clear delay is clr's rising edge after ref's
falling edge at the pfd, in the front end's start-up run. Ref is high for 200 ps there, which
starts the clear about 9 ps earlier than a ref held high for 500 ps (tt, 218 against 227 ps, a
development run). The code delay is the fine register's own delay (20 ps, the figure that run (b)
applies, since the logic is not on transistors) plus the path from the register's output to the
DAC's switch gate. That path is timed by toggling fine bit 0 through run (b)'s register drive
early in the DCO point at mid code of the tuned band, long before its frequency is read, and is
the mean of the rising and falling edges. The benches print `fit_code_delay_ps` and
`fit_clr_delay_ps` (model) and `cal_code_delay_ps` and `cal_clr_delay_ps` (loop). Run (a)'s
behavioural DCO takes a new code after the fitted code delay, the same quantity as the model's.
