# CK reaches the TEL cells as a dont_touch net straight from its pin. A clock
# on the port would make the CK pins clock-tree sinks and carry the clock
# through the CK to Y arcs onto the rails, so the clock here is virtual.
create_clock -name tel -period 10
set_input_delay 0 -clock tel [get_ports CK]
set_input_delay 1 -clock tel [get_ports {A0 A0_N A1 A1_N D0 D1}]
set_output_delay 1 -clock tel [get_ports {Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N Y4 Y4_N Y5 Y5_N Q}]
