# DCO phase noise set by the DAC's reference branch

**Seen.** The ring-noise estimate at 4.0 GHz (schematic; tt band 9 code 390, ss band 3 code 564)
reads L(1 MHz) = -77.2 dBc/Hz at tt and -77.7 dBc/Hz at ss for the DCO, against the ring's budget
of -84 dBc/Hz. The ring's own devices give -94.5 and -93.2 dBc/Hz. The rest is the DAC's noise
current into vr, 5.5e-11 A/sqrt(Hz) white at tt with a flicker corner of 34 kHz, which the ring
turns into frequency noise at 3.5e12 Hz/A (the fine step of 322.4 kHz over the DAC's mean LSB
current of 92.1 nA). With a first-order 10 MHz stand-in for the loop the DCO term integrates to
2.98 ps at tt and 2.80 ps at ss, where the budget gives it 2.0 ps. The kit's model cards set no
noise parameter, so these figures rest on BSIM-CMG's default noise.

**Cause.** The ring runs from the DAC's current, so every ampere of noise into vr moves the
frequency as a code step does. The DAC's output is a 15-fold copy of its reference branch (Nbase
1920 fins against Nref 128) and vbp carried no filter, so the noise of the diode-connected Nref
and of Rref reached vr multiplied by 225 in power. At 1 MHz Nref gave 77% of the DAC's noise
power, Rref 13% and Nbase 6% (a `.noise` of the DAC alone at its tt operating point, code 390,
vr 0.45 V: 5.62e-11 A/sqrt(Hz) in all, Nref 4.94e-11, Rref 2.06e-11, Nbase 1.40e-11). The fine
legs take their bias from vbp through Nleg, so they carried the same noise.

**Fix.** A low-pass filter now lies between the reference diode (its node is vref) and the mirror
gates vbp: Rf = 100 kOhm from vref to vbp and Cf = 200 pF from vbp to vdd, a pole near 8 kHz.

The filter is far slower and larger than a pole at 150 to 470 kHz because of its own resistor.
Above the pole, Rf's noise reaches vbp as 4kT/(Rf (2 pi f Cf)^2), and vbp drives about 24 mS of
mirror (2.4% of current a millivolt at tt), so at 1 MHz vbp must be about as quiet as 5 ohm of
thermal noise. A 300 kHz pole made of 53 kOhm and 10 pF would put 2.1e-10 A/sqrt(Hz) of Rf's
noise into vr, nearly four times the unfiltered DAC's. With 100 kOhm and 200 pF Rf gives about
6e-12.

The mirror gates leak about 0.3 nA into vbp (gate tunnelling in the kit's models), more while
the drains sit at vdd (en low) than while the ring runs. vbp therefore settles Rf times the leak
above vref, 47 uV at tt with en low and 26 uV running (DAC operating points), and after en rises
it drifts by about 21 uV, 0.04% of frequency, over the filter's time constant. Rf is held at
100 kOhm for that: at 1 MOhm the drift was 0.21 mV, about 0.4% of frequency.

The filter's time constant is about 20 us (26 us at ss), so it can't settle within START. The
reference, the filter and the fine bias therefore stay biased while en is low, and en switches
only Nbase's drain (Nswb, 800 fins), the bit switches (each bit's gate is a NAND with en, so a
low en turns every switch off and the biased unit holds its inner node at vdd) and a pull-down
that holds vr at vss. When en rises, Nbase's drain falls from vdd to vr and its gate-drain
capacitance (about 22 fF) pulls vbp down. Ck (8 fF) from a buffered en takes that charge back.

This has two costs. After power-up the filter needs about 9 time constants, about 0.2 ms at ss,
before en can rise and the DCO meets the settling figure below, so the reset that follows the
supply must last that long. While en is low the DAC draws its reference and fine bias, about
90 uA. Cf, as a PMOS gate array, takes about 9,000 um^2 (see the schematic).

The `dco` bench starts every run with Cf charged to its settled voltage, found by two pilots with
en held low, and reads the DCO at band 32, code 512 (the START state) over four periods from 16 ns
after en's midpoint and again from 26 ns. The table below lists its figures. Each row is one
development run of `signoff sim signoff/pll.toml dco` on the schematic. The en settling error
is read to six digits of frequency, so 0.0000 means less than 0.001%.

| Corner | Settle error (%) | vbp step at en (uV) | vbp - vref, en low (uV) | vbp - vref, running (uV) | Span / step (%) | Headroom (mV) | Power (mW) | CPU (s) |
|--------|-----------------:|--------------------:|------------------------:|-------------------------:|----------------:|--------------:|-----------:|--------:|
| tt     |           0.0034 |               -15.3 |                    46.8 |                       26 |     8.18 / 3.50 |           211 |      0.650 |     261 |
| ss     |           0.0011 |               -10.3 |                   113.1 |                       65 |     7.42 / 3.62 |           169 |      0.589 |     287 |
| ff     |           0.0000 |               -25.8 |                    19.2 |                       10 |     8.44 / 3.18 |           252 |      0.908 |     272 |

The running offset comes from a `.noise` deck's operating point of the DAC at code 478 with vr
held at 0.483 V, not from the bench. The difference between the two offsets is the slow drift
after en, which the bench's 26 ns reading can't see: 21 uV at tt, 48 uV at ss (about 0.08% of
frequency) and 9 uV at ff. At ss the step at en and the drift add to about 58 uV, near 0.1%. Headroom is vdd less the highest vr of the table; Nbase's own Vds is
about 9 mV less, behind Nswb. Before the change the tt run gave a span of 8.15% against a largest
step of 3.49%, 210 mV of headroom, 0.654 mW and 191 CPU-s on the same loaded machine. The rows
(f_min, f_max, overlap at least 10%) are met at all three corners: 1.47, 5.58 GHz and 54.6% at
tt, 1.15, 4.53 GHz and 49.2% at ss, 2.01, 7.14 GHz and 59.8% at ff. The bench's added runs are
the pilots (about 3,000 accepted points with the ring stopped) and the 30 ns en run (about 4,000
points at tt).

Every other deck that runs the DAC now starts it settled too, with the supplies on from t = 0
(`benches/blocks.py`, `benches/model/ring_noise.py`, run (b) in `benches/loop.py`). Once a
corner, the DAC alone runs 300 ns with en low and its filter capacitor set to 1 fF. Cf is open at
DC, so the run ends at the DC point with vbp at vref plus Rf times the gate leakage, and it must
move by less than 0.1 uV over its last 50 ns. At tt and ss the result agrees with a `.op` of the
same circuit within 0.1 nV (vbp - vref = 46.843 and 113.098 uV), but at ff the `.op` finds no
point from 0 V or from a seed (see "Ring noise: the DAC finds no operating point at ff"). The
decks then start every node of the DAC at that point by `.ic` and charge Cf to match through its
own initial voltage. With `uic`, a capacitor without one takes the difference of its nodes'
`.ic` values, and vdd has none, so Cf would start at -vbp (vbp near 1.08 V).

A device's internal nodes take no `.ic` and start at 0 V. At tt that moved vbp up by 175 uV
within 0.2 ns of every start, about 0.3% of frequency (f at band 9, code 512 read 4.00257 GHz
against 4.01489 GHz with the step corrected). A 1 ns run of the DAC alone from the rest point
now measures that step, vbp starts lower by as much, and a second 1 ns run must land within
1 uV of rest. The same is done for the running state that run (b) and the divider's restart
start from, with en high and vr held at the saved value. A 12 ns run of the model bench's
DCO point at tt (band 9, code 512, development run, schematic) with the corrected start read vbp
3.4 uV under rest from 2.2 ns to its end (the en edge), and the frequency from 2.2 ns within
15 ppm of that from 10.5 ns. The rest run and its two 1 ns runs cost 3,021, 220 and 220
accepted points of the DAC alone (6,138, 578 and 579 iterations), 4.9 CPU-s at tt. The model
bench makes them twice, for its block measurements and again in the ring-noise estimate, and the
loop bench once more for its running state. By hand at ff (band 20, code 363 from the model
bench's ff run below, development run, schematic), the loop bench's running state and the
divider's restart from it read the DCO at 4.000433 GHz on ckv, 92 ppm above the model's table at
that code (main's CI run read -67 ppm at ff and +100 ppm at tt). The state took 42 CPU-s with its
two 1 ns runs (its step on vbp was +186 uV) and the restart 158 CPU-s. Run (b) itself was not
run. The `dco` bench, whose deck is unchanged, gave the table's figures again to the last digit
at all three corners after the change (development runs, 261, 273 and 250 CPU-s).

The ring-noise estimate keeps the DAC's noise as its `.noise` spectrum, ten points a decade from
10 kHz to 1 GHz, since the filter's pole leaves no white plus 1/f shape: at tt the DAC's noise
into vr falls from 5.1e-10 A/sqrt(Hz) at 10 kHz to 1.8e-11 at 1 MHz. The jitter integral takes
that table as a power law between its points, beside the ring's own a2/f^2 + a3/f^3.
`dco_corner_khz` is now the ring's own 1/f^3 corner.

The model bench's figures after the change are listed below, each from one development run of
`signoff sim signoff/pll.toml model` on the schematic at that corner, against the clean-clone CI
run of main (6ac7962). L(1 MHz) is in dBc/Hz, jitter in ps rms (an estimate), and the DAC's L is
read from its table.

| Corner | Run         | Band | Code | L DCO  | L ring | L DAC  | Jitter | DCO term | bw (MHz) | Lock (us) | Relock (us) | CPU blocks | CPU jitter |
|--------|-------------|-----:|-----:|-------:|-------:|-------:|-------:|---------:|---------:|----------:|------------:|-----------:|-----------:|
| tt     | main, CI    |    9 |  393 | -77.20 | -95.02 | -77.27 |   4.17 |     4.16 |    10.76 |     1.004 |       1.100 |       1136 |       77.8 |
| tt     | development |    9 |  466 | -86.25 | -94.84 | -86.90 |   1.42 |     1.38 |    10.75 |     0.980 |       1.108 |        994 |       96.2 |
| ss     | main, CI    |    3 |  567 | -77.72 | -93.35 | -77.84 |   4.10 |     4.08 |     9.24 |     1.180 |       1.116 |       1031 |       77.2 |
| ss     | development |    2 |  246 | -87.35 | -93.09 | -88.70 |   1.34 |     1.28 |    10.21 |     1.004 |       1.056 |       1008 |      104.6 |
| ff     | main, CI    |   21 |  297 | -77.52 | -96.77 | -77.58 |   4.10 |     4.09 |    10.04 |     1.004 |       1.016 |       1572 |       81.4 |
| ff     | development |   20 |  363 | -86.51 | -96.81 | -86.94 |   1.32 |     1.29 |     9.95 |     1.068 |       1.036 |       1647 |       89.1 |

The ring's own devices stay within 0.3 dB of where they were. The DAC's L at 1 MHz comes 9.4 to
10.9 dB lower, so the DCO term of the jitter falls by about a factor of three and the jitter
row's stretch of 4 ps is met at every corner. The DCO now runs slower at a given code, so the
loop locks at a higher code at tt and ff, and at ss one band up (band 2). Bandwidth, lock and relock times stay within
their rows. The start's step on vbp read 175, 139 and 226 uV at tt, ss and ff. At ff two DCO
points (band 0, codes 512 and 1023) stopped on "timestep too small" and ran again at a tighter
charge tolerance (main's CI run retried the second of them too). CPU-s are on a machine shared
with other runs, and the ring-noise figure now holds the DAC's rest runs and its 51-point
`.noise`.

**Attempt on the output devices.** Nbase's noise at 1 MHz is its drain's thermal noise (1.37e-11
A/sqrt(Hz) from 1 to 100 MHz at tt, 1.59e-11 at 100 kHz), which only a lower gm at the same
current can lower. Two variants of the mirror were run through the DAC's `.noise` at tt (code 478,
vr held at 0.483 V, development runs, a netlist edit of the schematic's cell): Nref, Nbase and
Nleg at half their fins, and the same three at L = 80 nm. Both lowered Nbase's noise by about 9%
(1.262e-11 and 1.280e-11 against 1.392e-11), but the DAC's current fell by 8% and 6% (778.5 and
794.6 uA against 846.9 uA at the code) and its LSB with it. Noise over current, which sets the
frequency noise, stayed within 2% (1.62e-8 and 1.61e-8 against 1.64e-8 per sqrt(Hz)), so the
schematic is unchanged. Vsg rose by only 28 mV and 24 mV: the mirror stays in moderate inversion.
A current source's drain noise can't fall much below that of its current's shot noise unless its
overdrive is large, about 0.35 of it in power at 200 mV by the square law, where Nbase has about
160 mV of headroom at ss. The DAC's noise would have to fall by 7.9 dB to sit below the ring's own, so this is out
of reach with this headroom and this current, whatever Nbase's size.

**Still open.** The DAC's noise on vr is above the ring's own at 1 MHz (-86.9 against -94.8 dBc/Hz
at tt), against the architecture's requirement. What is left is the output devices' own drain
noise: Nbase 1.39e-11 A/sqrt(Hz), the fine bias path (Nleg, Nmd, Nms, Nfd) 9.5e-12, Rf 6.5e-12
and the units 3.6e-12 at tt. The DCO's L(1 MHz) meets its -84 dBc/Hz budget by 2.3 dB at tt.
