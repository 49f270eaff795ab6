
## 8 Layout of the logic

The control logic `adpll_ctrl` is placed and routed by the PDK's stock OpenROAD flow, run by one
script. It must route with no violation and show no negative setup or hold slack at the slow
and fast corners with a 5% derate. The TDC register on the falling reference edge feeds the
fine-code register on the rising edge through decode and the PI filter, so that path has half a
reference cycle (2 ns). The results of the flow are given in the table below.

| Figure                                        | Limit     | Result | Run |
|-----------------------------------------------|-----------|--------|-----|
| worst setup slack, slow and fast corners, 5% derate | at least 0 ns |  |     |
| worst hold slack, slow and fast corners, 5% derate  | at least 0 ns |  |     |
| violations after detailed routing             | 0         |        |     |

![Routed layout of adpll_ctrl](img/flow_layout.png)
