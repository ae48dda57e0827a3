# papyx_ctrl constraints (ps, fF)
current_design papyx_ctrl

# Clocks
# clk_div: the ring's top band at ff (about 11 GHz at -20 C) divided by 15 is 733 MHz; 800 MHz
# leaves margin for the band search, which can visit that band.
set period_div 1250
set period_lo4 2500
set period_if  2200
set period_bus 10000
create_clock -name clk_div -period $period_div [get_ports clk_div]
create_clock -name clk_lo4 -period $period_lo4 [get_ports clk_lo4]
create_clock -name pclk    -period $period_bus [get_ports pclk]
# The IF (329 to 425 MHz at the PFD) clocks the divider's release and the lock detector's sampler.
create_clock -name ifd     -period $period_if  [get_ports ifd]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2.0 [all_outputs]

# Crossings
# Every crossing between these clocks goes through a two-flop synchroniser or a toggle
# handshake whose data is held until the toggle is seen, and the latch-based gate of clk_div
# takes its enable from clk_lo4. Bound each one by the capturing clock's period, skew aside,
# and drop the hold check, which has no meaning between unrelated clocks.
set clocks [list clk_div $period_div clk_lo4 $period_lo4 pclk $period_bus ifd $period_if]
foreach {launch -} $clocks {
    foreach {capture capture_period} $clocks {
        if {$launch eq $capture} continue
        set_max_delay $capture_period -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
}

# Bus
set bus_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay -max [expr {0.2 * $period_bus}] -clock pclk $bus_inputs
set_input_delay -min 0 -clock pclk $bus_inputs
set_output_delay -max [expr {0.2 * $period_bus}] -clock pclk [get_ports {prdata* pready pslverr}]
set_output_delay -min 0 -clock pclk [get_ports {prdata* pready pslverr}]

# Asynchronous inputs, each caught by a synchroniser (rst_n is released through one in every domain)
set async_inputs [get_ports {rst_n standby cmpq}]
set_input_delay 0 -clock clk_lo4 $async_inputs

# Core controls and IP pins, read by the core's static logic
set core_outputs [get_ports {en_* preset rst_div cmpclk band* icp* d* track* lock lol}]
set_output_delay -max [expr {0.2 * $period_lo4}] -clock clk_lo4 $core_outputs
set_output_delay -min 0 -clock clk_lo4 $core_outputs

# Ratio bits
# The divider captures m nine ring periods after its output edge (R7). At the fastest ring
# period (period_div / 15) that is 750 ps after clk_div; two periods of margin leave m 583 ps.
set ring_period [expr {$period_div / 15.0}]
set ratio_ready [expr {7 * $ring_period}]
set_output_delay -max [expr {$period_div - $ratio_ready}] -clock clk_div [get_ports {m*}]
set_output_delay -min 0 -clock clk_div [get_ports {m*}]
