
## 6 Margins with doubled wire loads

ASAP7 has no drawn analog, so the layout step is stood in for by doubling every estimated wire
load (0.15 fF on a local net and 1 fF on a net between blocks). The table below gives how each
margin moves, the Vernier first. Each line compares two runs of the same circuits, named in its
last column, and every figure is from schematic netlists. The circuits of 96a47bd and of the
front end of 4319ded are those of section 5 apart from later changes to the benches and the
logic, and the DCO's band unit, whose rows come from the circuits of section 5. `doc/wire2x.md` gives every figure with its run.

| Figure                                   | Limit          | tt, normal → doubled | ss, normal → doubled | ff, normal → doubled | Runs |
|------------------------------------------|----------------|----------------------|----------------------|----------------------|------|
| Vernier fine step (ps)                   | at most 4      | 2.397 → 2.588        | 3.266 → 3.600        | 1.843 → 1.953        | CI run of 96a47bd |
| Vernier stages left, 24 − (2R + 4)       | at least 0     | 3.0 → 1.3            | 2.1 → 0.2            | not run              | development runs of de39fd7 and 19ecccf |
| coarse/fine weight R                     |                | 8.52 → 9.35          | 8.94 → 9.90          | not run              | development runs of de39fd7 and 19ecccf |
| TDC code settled 1.5 ns after the ref edge | settled      | yes → yes            | yes → no (top count) | not run              | development runs of de39fd7 and 19ecccf |
| TDC DNL over 12 mismatch seeds (LSB)     | at most 0.5    | 0.304 → 0.346        |                      |                      | development runs of de39fd7 and 19ecccf |
| DCO lowest frequency (GHz)               | at most 2.5    | 1.314 → 1.313        | 1.014 → 1.014        | 1.823 → 1.822        | CI run of 82172da, development runs of 1a2d097 |
| DCO highest frequency (GHz)              | at least 4     | 6.016 → 5.959        | 4.814 → 4.764        | 7.743 → 7.677        | CI run of 82172da, development runs of 1a2d097 |
| least band overlap (%)                   | at least 10    | 43.18 → 44.09        | 37.81 → 38.34        | 48.99 → 49.46        | CI run of 82172da, development runs of 1a2d097 |
| DCO highest frequency at ss, −40 °C, 0.665 V (GHz) | at least 4 |          | 4.148 → 4.103        |                      | CI run of 82172da, development runs of 1a2d097 |
| DCO lowest frequency at ff, 125 °C, 0.735 V (GHz) | at most 2.5 |           |                      | 2.214 → 2.213        | CI run of 82172da, development runs of 1a2d097 |
| highest divider input (GHz)              | at least 5     | 15.0 → 10.5          | 10.25 → 6.75         | 21.75 → 16.25        | CI run of 96a47bd, development run of efdd69d |
| duty cycle at 40 fF (%)                  | 45 to 55       | 50.85 → 50.76        | 50.85 → 50.83        | 50.60 → 50.56        | CI run of 96a47bd, development run of efdd69d |
| bandwidth (MHz), model                   | 8 to 12        | doubled only, 8.061  | doubled only, 9.645  | 8.38 → 10.06         | tt, ss: development run of 19ecccf; ff: CI run of 96a47bd, development run of efdd69d |
| divider headroom over the DCO, model     | at least 1.1   | doubled only, 1.761  | doubled only, 1.415  | doubled only, 2.12   | as the bandwidth |
| static phase error (ps)                  | at most 15     | 0.83 → 12.57         | not run              | not run              | CI run of 96a47bd, development run of efdd69d |
| reference spur (dBc)                     | at most −30    | −71.0 → −58.4        |                      |                      | CI run of 96a47bd, development run of efdd69d |
| model against transistors (%)            | at most 20     | 16.7 → 24.6, missed  | not run              | not run              | CI run of 96a47bd, development run of efdd69d |

Doubling the wires slows the coarse line more than the Vernier's step, because every coarse tap
carries its wire to the residue select, so R grows and the Vernier's spare stages shrink to 0.2
at ss. At ss the TDC's top count then settles after the 1.5 ns reading (count 33 with fine code
0 at 1.5 ns, count 34 with code 8 by 1.95 ns). The divider loses about a third of its highest
input, and its headroom over the DCO at ss falls to 1.42. The DCO and the output buffer barely
move, because the wire is a small part of their loads. The model's rows are met at every
corner with doubled wires, and its bandwidth at tt lies 0.06 MHz above the lower limit. In the
loop at tt the static phase error grows to 12.57 ps and the model's agreement with run (b) is
missed (24.6% against 20%). That miss is open, and no lost margin has been mended in the
circuits.
