
## 8 Layout of the logic

The control logic `adpll_ctrl` is placed and routed by the PDK's stock OpenROAD flow, run by one
script. It must route with no violation and show no negative setup or hold slack at the slow
and fast corners with a 5% derate. The TDC register on the falling reference edge feeds the
fine-code register on the rising edge through decode and the PI filter, so that path has half a
reference cycle (2 ns). The results of the flow bench in the clean-clone CI run of 911bf45
(stock OpenROAD flow, extracted layout) are given in the table below.

| Figure                                              | Limit         | Result                            |
|-----------------------------------------------------|---------------|-----------------------------------|
| worst setup slack, slow and fast corners, 5% derate | at least 0 ns | −1.043 ns at slow (0.412 at fast), missed |
| worst hold slack, slow and fast corners, 5% derate  | at least 0 ns | 0.027 ns at fast (0.067 at slow)  |
| violations after detailed routing                   | 0             | 0                                 |
| standard cells, die area                            |               | 32,235, 8,250 µm², 49% used       |

Setup is missed on the half-cycle path into the integrator and the fine code. The filter sums
partial products of the TDC counts with gains that were multiplied out on full-cycle paths,
which halved the miss, but it still needs about 3 ns at the slow corner. The row stays open
until the path closes, and the logic must not be taken to meet timing at the slow corner
before then.

![Routed layout of adpll_ctrl](img/flow_layout.png)

*Routed layout of `adpll_ctrl`, metal 1 to 7.* Drawn by `make flow-plot` from the flow bench in
the clean-clone CI run of 911bf45 (extracted layout).
