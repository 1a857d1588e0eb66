# =============================================================================
# constraint.sdc   Clocks and I/O timing of freq_counter
# =============================================================================

# =============================================================================
# Clocks
# =============================================================================

set period 6.667

create_clock -name refclk -period $period [get_ports refclk]
create_clock -name pclk   -period $period [get_ports pclk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The window gate crosses to pclk and back through two-flop synchronisers,
# and the two clocks have no phase relation.
set_clock_groups -asynchronous -group refclk -group pclk

# =============================================================================
# Derates
# =============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Ports
# =============================================================================

set inputs  [get_ports {start wsel[*] rst_n tm}]
set counts  [get_ports {count[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Tester inputs and DONE on REFCLK
set_input_delay  -clock refclk -max 1.333 $inputs
set_input_delay  -clock refclk -min 0.200 $inputs
set_output_delay -clock refclk -max 1.333 [get_ports done]
set_output_delay -clock refclk -min 0.000 [get_ports done]

# COUNT leaves straight from its pclk register and is read only while DONE is
# high, by which time it has been still for two REFCLK periods. The tester has
# no pclk, so the output is held to one pclk period from the register.
set_output_delay -clock pclk 0.000 $counts

# =============================================================================
# Exceptions
# =============================================================================

# START, RST_N and TM have no phase relation to either clock. START enters
# through a two-flop synchroniser. RST_N and TM clear the reset synchroniser
# of each domain at once, and the release is timed from its last flop.
set_false_path -from [get_ports {start rst_n tm}]

# The tester sets WSEL before it raises START, and START takes two REFCLK
# periods through its synchroniser before the window length is loaded.
set_multicycle_path 2 -setup -from [get_ports {wsel[*]}]
set_multicycle_path 1 -hold  -from [get_ports {wsel[*]}]
