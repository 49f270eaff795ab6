# Register block

The register block `rtl/regs.sv` is written by hand against `rtl/adpll_regs.rdl`, because the
output of PeakRDL-regblock 1.3.1 (APB3) does not compile in Icarus 13 with `-g2012`, which stops
on its hardware-interface package with "Unpacked structs not supported". The C header
(`include/adpll_regs.h`) and the register table (`doc/regs.md`) are generated from the same source
by `make regs-gen`, and the front end's zero-code offset is taken from the OFFSET register rather
than measured in a zero mode.
