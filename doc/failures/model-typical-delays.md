# Model: the ss and ff models carried the typical code and clear delays

**Seen.** The model bench's fit gave every corner the code delay (20 ps, fine register and DAC
after the ref edge) and the clear delay (200 ps, TDC clear after ref's falling edge) of the
typical parameter set, though the rows built on them were called fitted at each corner.

**Cause.** `fit.design()` returned the typical set for the figures that no block measurement gave,
and the two delays were among them.

**Fix.** Both delays are measured at each corner in the block measurements that the model and
loop benches already make, with no run added. The clear delay is clr's rising edge after ref's
falling edge at the pfd, in the front end's start-up run. Ref is high for 200 ps there, which
starts the clear 3 to 7% earlier than a ref held high for 500 ps (162 / 218 / 301 against
166 / 227 / 322 ps at ff / tt / ss, development runs). A longer pulse would need a longer start-up
run, since its clear does not end within the run's 1.2 ns at ss. The error moves only which
divider edge, far from lock, the model's TDC takes after a clear.

The code delay is the fine register's own delay (20 ps, the figure that run (b) applies, since
the logic is not on transistors) plus the path from the register's output to the DAC's switch
gate. That path is timed by toggling fine bit 0 through run (b)'s register drive early in the DCO
point at mid code of the tuned band, long before its frequency is read, and it is the mean of the
rising and falling edges. The model bench prints `fit_code_delay_ps` and `fit_clr_delay_ps`, the
loop bench `cal_code_delay_ps` and `cal_clr_delay_ps`. Run (a)'s behavioural DCO takes a new code
after the fitted code delay, the same quantity as the model's.

Measured in development runs of the model bench (schematic): code delay 29.7 / 31.9 / 34.8 ps
and clear delay 161.9 / 218.5 / 301.0 ps at ff / tt / ss, against the typical 20 and 200 ps.
