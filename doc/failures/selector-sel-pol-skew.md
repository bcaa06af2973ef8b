# Skew between sel and pol at the mux decode

When a handover changes both sel and pol, the decode of clkmux must see both change together. Otherwise it enables a wrong input in between, and when the polarity changes that input has the opposite level. In the first cut of the two-edge selector sel drove clkmux, divmux, the logic's pin and one of the selector's own gates through a 2-fin inverter, while pol drove clkmux alone. sel arrived 5 to 7 ps after pol, and together with a late switch this left a runt at a return to A (mux bench, tt, schematic).

Both outputs now have a 6-fin final inverter, and the skew is 2.2 ps (debug run, tt).
