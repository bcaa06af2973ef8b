# Clock mux duty cycle

Each clock input of clkmux passes three RC delay stages that copy the selector's sample and resolve delays. With the second inverter of every stage at 2 fins of pmos and 2 of nmos and a gate capacitor on the RC node, the slow RC edge crossed its threshold early on rising edges. The tile clock came out at 54 % duty from a 50 % input (136 ps high, 114 ps low at 4 GHz, mux bench, tt, schematic). That alone took 9 % off the 40 % half-period margin.

The threshold that balances the stage depends on what loads the RC node, so it was set again when the gate capacitor became a load inverter. With that load, 2 fins of pmos in the second inverter balance the stage, in the selector and in clkmux alike. The matched delay then keeps the high time within 1.2 ps of the input's 124.5 ps, and a 40 kohm stage rises in 31.7 ps and falls in 29.9 ps (stage decks at tt, schematic).
