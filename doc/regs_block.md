# Register block

The register block `rtl/regs.sv` is written by hand against `rtl/adpll_regs.rdl`, because the
output of PeakRDL-regblock 1.3.1 (APB3) does not compile in Icarus 13 with `-g2012`, which stops
on its hardware-interface package with "Unpacked structs not supported". The C header
(`include/adpll_regs.h`) and the register table (`doc/regs.md`) are generated from the same source
by `make regs-gen`.

The code that the decode removes is the OFFSET register. It resets to 12.0 LSB (0xC00, SQ12.8),
the front end's design zero code, which is the pfd's fixed div delay in Vernier LSBs (28 ps over
2.37 ps at tt). The value is the same at every corner because a chip can't know its corner, and
the delay's spread in LSBs (13 at ss, 9.5 at ff) is left in the static phase error, about 3.5 ps
and 4.6 ps at the pfd's inputs. No bench writes the register. A write overrides the reset value at
bring-up.
