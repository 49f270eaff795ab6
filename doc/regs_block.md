# Register block

The register block `rtl/regs.sv` is written by hand against `rtl/adpll_regs.rdl`, because the
output of PeakRDL-regblock 1.3.1 (APB3) does not compile in Icarus 13 with `-g2012`, which stops
on its hardware-interface package with "Unpacked structs not supported". The C header
(`include/adpll_regs.h`) and the register table (`doc/regs.md`) are generated from the same source
by `make regs-gen`.

The code that the decode removes is the OFFSET register. It resets to 15.0 LSB (0xF00, SQ12.8),
the front end's design zero code, which is the reading of ref and div coincident at the pfd's
inputs: the pfd's fixed div delay in Vernier LSBs (36 ps over 2.35 ps at tt, read as 14.9 by the
decode). The value is the same at every corner because a chip can't know its corner. The delay's
spread in LSBs (about 15.8 at ss and 13.5 at ff) is left in the static phase error, about 3 ps at
the pfd's inputs. No bench writes the register. A write overrides the reset value at bring-up.
