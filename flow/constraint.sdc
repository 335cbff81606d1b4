current_design heimux_logic

# times in ps, capacitances in fF

# clock
set period 2500
create_clock -name ckref -period $period [get_ports ckref]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drive and load
set data_inputs [get_ports {divph* early outwin vclo vchi addr* wdata* we}]
set macro_outputs [get_ports {band* trim* wide pump_en preset inj_en align bias_en}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_load 2 $macro_outputs
set_load 5 [get_ports rdata*]

# sampler outputs
# EARLY and OUTWIN leave the sampler's master-slave flop on the falling edge of CKREF, so they are
# timed as half-cycle paths. The 200 ps covers its clock-to-Q at ss and the wire to the logic.
set_input_delay -clock ckref -clock_fall -max 200 [get_ports {early outwin}]
set_input_delay -clock ckref -clock_fall -min 20 [get_ports {early outwin}]

# asynchronous inputs
# VCLO, VCHI and DIVPH enter two-flop synchronisers, so only a false path into the first flop is
# stated. The input delay gives check_setup a clock on them.
set_input_delay -clock ckref 0 [get_ports {divph* vclo vchi}]
set_false_path -from [get_ports {divph* vclo vchi}]

# reset
# rst_n is asserted and released without regard to CKREF
set_input_delay -clock ckref 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# register port
# The register master in the PHY runs on CKREF and takes 40% of the cycle on either side of the
# port (its own clock-to-Q and route in, its route and setup out).
set_input_delay -clock ckref -max 1000 [get_ports {addr* wdata* we}]
set_input_delay -clock ckref -min 50 [get_ports {addr* wdata* we}]
set_output_delay -clock ckref -max 1000 [get_ports rdata*]
set_output_delay -clock ckref -min 0 [get_ports rdata*]

# macro controls
# The codes pass a kit inverter and the route to the macro, and INJ_EN and ALIGN must settle
# before the next REFT edge in div8. 500 ps covers both.
set_output_delay -clock ckref -max 500 $macro_outputs
set_output_delay -clock ckref -min 0 $macro_outputs
