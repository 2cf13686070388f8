current_design skovel_ctrl

set ref_period 4000

# reference
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The lock detector's crossing is timed as it runs in lock. fb then rises with ref_clk at the detector, so the Gray
# count reaches the first synchroniser stage, which samples on the falling edge, half a reference cycle later.
create_clock -name fb -period $ref_period [get_ports fb]

# During the band search fb runs unlocked and can reach 985 MHz (band 15 at vdd - 0.2 V at ff, 11.8 GHz, over
# N = 12), so the Gray counter's own paths are held to 1 ns. A second clock on fb would stop the clock tree builder
# (CTS-0114). Unlocked, the count crosses at any phase and the two synchroniser stages resolve it.
set_max_delay 1000 -from [get_clocks fb] -to [get_clocks fb]

# The divider's clock-to-fb delay (40.7 to 69.3 ps) lies inside the loop, so in lock only the detector's offset and
# the two wires to the logic part fb from ref_clk. That offset is not measured and is taken as 200 ps.
set_clock_uncertainty -from [get_clocks fb] -to [get_clocks ref_clk] 200

# reset
# rst_n is asynchronous. The reference domain releases it through reset_sync, and the fb domain's first count is
# used 50 cycles after the release, so only a bound of one cycle is kept. The input delay only names a clock for it.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# drive and load
# the analog blocks meet the logic through kit buffers of this size
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# monitor hits
# The retime cell loads the hits on its clock, the falling reference edge. Its clock-to-output delay and the
# retime clock's delay from the reference are not measured, so a quarter cycle is taken for both.
set_input_delay -clock ref_clk -clock_fall -max 1000 [get_ports {hit[*]}]
set_input_delay -clock ref_clk -clock_fall -min 0 [get_ports {hit[*]}]

# register port and status
# the host's timing is not known, so 40 % of the cycle is left to it on each side
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] locked fail}]
set_input_delay -clock ref_clk -max 1600 $host_inputs
set_input_delay -clock ref_clk -min 0 $host_inputs
set_output_delay -clock ref_clk -max 1600 $host_outputs
set_output_delay -clock ref_clk -min 0 $host_outputs

# analog controls
# The controls must settle within half a cycle. For coarse_code and mon_dither that is what the coarse line needs,
# because the start edge leaves the gate at least 294 ps after the falling-edge release (gate bench, ff). The others
# are levels that the analog blocks do not sample on the reference, and half a cycle is a conservative bound.
set analog_outputs [get_ports {band[*] icp[*] m[*] preset floor_settle coarse_code[*] mon_dither[*] arm sel_ext}]
set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# clear rises after the rising edge and falls after the falling edge. The gate's synchroniser takes the release at
# any phase (gate bench, releases over one period), so each edge only needs to settle within a quarter cycle.
set quarter [expr {$ref_period / 4}]
set_output_delay -clock ref_clk -max $quarter [get_ports clear]
set_output_delay -clock ref_clk -clock_fall -add_delay -max $quarter [get_ports clear]
set_output_delay -clock ref_clk -min 0 [get_ports clear]
set_output_delay -clock ref_clk -clock_fall -add_delay -min 0 [get_ports clear]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
