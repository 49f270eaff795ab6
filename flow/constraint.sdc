# ==========================================================================================
# constraint.sdc: adpll_ctrl timing, times in ps, loads in fF
# ==========================================================================================

# ---- clocks ------------------------------------------------------------------------------
set ref_period 4000
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# The divider's output is ckv / N, which in the band search can reach 7.8 GHz / 10.
create_clock -name clk_div -period 1250 [get_ports clk_div]

# ---- derate ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- TDC reading -------------------------------------------------------------------------
# The TDC register samples on ref's fall. The codes settle 1500 ps after ref rises and are
# held until clr, 200 ps after ref falls, so both bounds are given from the falling edge.
set tdc_inputs [get_ports {lead q_c[*] q_f[*]}]
set_input_delay -clock clk_ref -clock_fall -max [expr $ref_period - 500] $tdc_inputs
set_input_delay -clock clk_ref -clock_fall -min 200 $tdc_inputs

# Decode and the PI filter run from that register into the fine code on ref's rise. That
# half-cycle path is timed as it stands and carries no exception.

# ---- APB and reset -----------------------------------------------------------------------
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk_ref -max 1600 $apb_inputs
set_input_delay -clock clk_ref -min 0    $apb_inputs
set_output_delay -clock clk_ref -max 1600 [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock clk_ref -min 0    [get_ports {prdata[*] pready pslverr}]

set_input_delay -clock clk_ref -max 1000 [get_ports rst_n]
set_input_delay -clock clk_ref -min 0    [get_ports rst_n]

# ---- analog controls ---------------------------------------------------------------------
# The DAC, bands, divider and clock gate must see a new value within 1 ns of ref's rise.
set analog_outputs [get_ports {en band[*] fine[*] cal tap_prev n[*] div_rst oe lock cal_fail}]
set_output_delay -clock clk_ref -max [expr $ref_period - 1000] $analog_outputs
set_output_delay -clock clk_ref -min 0 $analog_outputs

# arm is ref gated by a flop on ref's fall, so the enable must settle before ref rises again.
set_output_delay -clock clk_ref -max 0 [get_ports arm]
set_output_delay -clock clk_ref -min 0 [get_ports arm]

set_load 2 [all_outputs]

# ---- divider crossing --------------------------------------------------------------------
# The Gray count is sampled by two ref flops. Its bits must land within one period of the
# fastest divider clock, so the crossing keeps a bound rather than a false path.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref] 1000
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# rst_n releases the divider counter while div_rst holds the divider clock stopped. The bound
# counts from ref's edge, so it holds the input's own 1000 ps and 1000 ps on chip.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks clk_div] 2000
set_false_path -hold -from [get_ports rst_n] -to [get_clocks clk_div]
