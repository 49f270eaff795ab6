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

The noise at tt after the change is listed below, from the model bench's ring-noise decks run by
hand at band 9 and code 478 (4.0 GHz on the new tt table), with the filter charged as in the
`dco` bench, and the DAC's L taken from its spectrum at 1 MHz. L(1 MHz) is in dBc/Hz.

| Figure at 1 MHz                    | Before (code 390) | After (code 478) |
|------------------------------------|------------------:|-----------------:|
| DAC noise into vr (A/sqrt(Hz))     |          5.62e-11 |         1.84e-11 |
| L of the DAC alone                 |             -77.3 |            -86.9 |
| L of the ring alone                |             -94.5 |            -94.6 |
| L of the DCO                       |             -77.2 |            -86.2 |

After the change Nbase gives 57% of the DAC's noise power at 1 MHz, the fine bias path 30% and
Rf 12%. The run took 120 CPU-s against 39.5 before, most of it in the ISF deck's 300 ns pilot,
on a machine loaded about 12 deep. The DCO term meets the -84 dBc/Hz budget at tt by 2.2 dB. The
model bench was not run, so no jitter figure is given.

**Still open.** The DAC's noise does not fall below the ring's own at 1 MHz. What is left is the
output devices' own drain noise: Nbase alone gives 1.39e-11 A/sqrt(Hz), about -89 dBc/Hz, and
the fine bias path (Nleg, Nmd, Nms, Nfd and the units) about 1e-11. A filter on vbp can't reach
either, since both arise after it. `benches/model/ring_noise.py` and the model bench's DCO
decks still start the DAC from 0 V, where Cf is far from settled, and the ring-noise estimate
fits the DAC's spectrum as white plus 1/f through 10 kHz and 100 MHz, which the filter's pole no
longer allows.
