# Trim decoder: pin-to-pin timing against a virtual clock

current_design trim_decoder

# The decoder has no clock, so a virtual clock stands for the steps of the trim code.
# The code is static in use, and the tester holds each code of the trim search for
# microseconds while vb settles. A decoder that settles within 20 ns takes under 1 %
# of one step, so it never lengthens the search.
set period 20.0
create_clock -name trim_clock -period $period

# port budgets, a fifth of the period on each side
set input_max [expr {0.2 * $period}]
set output_max [expr {0.2 * $period}]
set_input_delay -clock trim_clock -max $input_max [all_inputs]
set_output_delay -clock trim_clock -max $output_max [all_outputs]

# Hold checks every pin-to-sel path at its fastest against the same edge. A new code
# reaches the pins 0.1 ns after the edge at the earliest, and sel must not change
# before the edge's hold window closes. The switch gates that sel drives have no hold
# time of their own, so the output minimum is 0.
set_input_delay -clock trim_clock -min 0.1 [all_inputs]
set_output_delay -clock trim_clock -min 0.0 [all_outputs]

# The pins come from the SoC's logic. We take a slow 0.5 ns edge for setup and a
# sharp 0.1 ns one for hold.
set_input_transition -max 0.5 [all_inputs]
set_input_transition -min 0.1 [all_inputs]

# Each sel line drives the gates of its tap switches in vbgen and, for half the codes,
# a current switch in bias (under 10 fF together). 50 fF adds room for a few hundred
# micrometres of route across the macro. The ip and ip_n lines will drive the switch
# gates of the in-phase unit in each of the four OTAs, a few short gates per line, so
# the same load covers them.
set_load 0.05 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
