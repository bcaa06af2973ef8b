# Pump current read from an ideal source

Reading the pump current as the branch current of the ideal source that holds vctrl gave a steady 0.5 uA while both switches were open. With trap integration the capacitor currents at that node alternate in sign from one step to the next, and a sample on every other step shows one sign only. The node voltages were correct (schematic, tt, a pump run with vctrl held at 0.35 V).

The pump and pfd benches therefore hold vctrl through a 10 ohm sense resistor and take the current from the voltage across it. The hold leakage is averaged from the source current in a short gear run, where no ringing is left.
