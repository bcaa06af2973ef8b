# Duty cycle of the tile clock over the corners

After the output buffer got its larger RC-driven stage, the tile clock from a 50 % loop clock was high for 126.7 ps at tt, 130.4 ps at slow and 124.8 ps at fast (mux deck, one handover, schematic). At slow the stacked pmos of the tristate inverters in clkmux rise late, so the mix node's low half grows. In the mux sweep at slow the shortest half-period across a handover then came out at 94 ps.

With 5 fins in each pmos of the tristate stack and 5 fins of pmos in clkmux's output inverter the tile clock is high for 124.8, 127.9 and 123.3 ps at tt, slow and fast.
