# clock: 100 MHz on CK, which both columns share
create_clock -name CK -period 10.0 -waveform {0.0 5.0} [get_ports CK]
# The block has no clock tree, so the clock is propagated through the extracted CK
# net. Its wire delay to each slice is the skew that a hold check between
# neighbouring slices must see, and an ideal clock would hide it.
set_propagated_clock [get_clocks CK]
# The chip's clock driver is not built. An ideal edge of 0.06 ns at the port is the
# 20 % to 80 % part of the 0.1 ns ramp that the chain bench puts on CK, so that STA
# and the bench start from the same edge and only the CK net's RC slows it.
set_input_transition 0.06 [get_ports CK]

# data in
# The tester changes D_CSFF and D_TGFF at the falling edge of CK, which leaves the
# first slice half a period of setup and half a period of hold. The pads are not
# built, so no pad delay is added.
set_input_delay 0.0 -clock CK -clock_fall [get_ports {D_CSFF D_TGFF}]
# Each input is driven by senslice_inv_1, the library's smallest driver, so that its
# transition follows the extracted load of the net in place of a pad cell that is
# not built yet.
set_driving_cell -lib_cell senslice_inv_1 -pin Y [get_ports {D_CSFF D_TGFF RO_EN}]

# data out
# The tester samples Q_CSFF and Q_TGFF at the falling edge of CK, at which it also
# drives D, half a period after the edge that launched them.
set_output_delay 0.0 -clock CK -clock_fall [get_ports {Q_CSFF Q_TGFF}]
# 5 fF, the load that the chain bench puts on its last slice, in place of the pad
set_load 0.005 [get_ports {Q_CSFF Q_TGFF RO_OUT}]

# ring oscillator
# The ring is a combinational loop by design. It is cut at the NAND2's B input, where
# RO_OUT returns, so that the cut does not depend on the order in which OpenSTA
# levels the graph and the path from RO_EN runs once round the ring.
set_disable_timing -from B -to Y [get_cells ro_nand]
# RO_EN is a static enable and RO_OUT is counted off the chip, so neither has a
# relation to CK, and RO_EN has no input delay. A false path would leave RO_OUT an
# unconstrained endpoint. One period of CK as the maximum delay from RO_EN to RO_OUT
# bounds the enable's trip round the ring, in its own path group. The ring's
# frequency is the figure of the ring bench, not of STA.
set_max_delay 10.0 -from [get_ports RO_EN] -to [get_ports RO_OUT]
group_path -name ring -from [get_ports RO_EN]
