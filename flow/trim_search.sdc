# ----------------------------------------------------------------------------
# trim_search.sdc  Constraints of the trim search at 100 kHz
# ----------------------------------------------------------------------------

current_design trim_search

# ---- Clock ----
set period 10000.0
create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]
set_clock_transition 0.5 [get_clocks CLK]

# ---- Port budgets ----
set inputs  [get_ports {rst_n trim_en fuse[*] fuse_half}]
set outputs [all_outputs]

set_input_delay  -clock CLK -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock CLK -min 0.0                     $inputs
set_output_delay -clock CLK -max [expr {0.2 * $period}] $outputs
set_output_delay -clock CLK -min 0.0                     $outputs

# The comparator is strobed on the falling clock edge, so its decision
# arrives a latch delay after mid-period.
set_input_delay -clock CLK -clock_fall -max 100.0 [get_ports cmp]
set_input_delay -clock CLK -clock_fall -min 0.0   [get_ports cmp]

# ---- Drive and load ----
set_input_transition 0.5 [all_inputs]
set_load 0.05 $outputs
