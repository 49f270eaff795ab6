
## 3 Registers

The registers sit on the APB3 port of `adpll_ctrl` at byte offsets from the IP's base address.
Every register is 32 bits wide, and unused bits read 0 and ignore writes. An access to an
unmapped offset ends with `pslverr`. The tables of this section are generated from the
SystemRDL source `rtl/adpll_regs.rdl`, from which the C header `include/adpll_regs.h` is also
generated. The map holds the registers below.

<!-- register summary -->

The fields are given in the table below. Access is RO (read only), RW (read and write), W1C
(read, and cleared by writing 1) or W1P (writing 1 gives a one-cycle pulse, and reads return 0).
A reset of "-" marks a field that the logic drives. Fixed-point formats are written UQm.n
(unsigned) and SQm.n (signed), with n fraction bits, and an LSB of the TDC is one Vernier step.

<!-- register fields -->

The state field of STATUS takes the codes of section 4. The calibration results (R_TDC, R_CF,
G_DCO, ALPHA, BETA and D0) hold the values in use after the last calibration. While `cal_skip`
is in effect they hold the override values, and G_DCO reads 0.
