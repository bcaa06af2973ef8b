# Pump source droop at the slow corner

The first pump copied its unit current from a diode-connected pmos reference. At the slow corner the source lost 14 % between vctrl 0.25 V and 0.47 V (16.8 uA against 14.5 uA at code 3, pump bench, slow, schematic), because the output devices saw 0.2 V or less across them while the reference diode saw its full Vsg. The bandwidth at N = 16 then fell to 4.45 MHz in the model.

The reference pmos now has its drain held at vctrl by a second amplifier that drives the common gate of the reference and every source unit. Each unit then has the same gate, source and drain voltages as the reference, saturated or not, so it copies the reference over the whole range. The reference current is set by vdd/6 across Rset through an nmos pass device, which stays saturated with its drain at vctrl down to 0.25 V. Its amplifier has a pmos pair because its inputs sit near 0.12 V. The unit current is 2.5 uA at tt, so one code step is at most 11 % above code 8.

The pump bench now gives the UP current of every code from vctrl 0.25 to 0.5 V (schematic):

| corner | code 0 (uA) | code 11 (uA) | code 15 (uA) | worst change over vctrl | worst UP/DN mismatch |
|---|---|---|---|---|---|
| tt | 2.40 | 28.6 | 38.1 | 1.0 % | 0.14 % |
| slow | 2.02 | 22.6 to 22.1 | 30.0 to 28.7 | 4.8 % | 2.0 % |
| fast | 3.20 | 38.1 to 38.2 | 50.7 to 50.8 | 0.6 % | 0.06 % |

The first slow run of the new source read 2.6 uA at code 0 against a 1.84 uA step between codes, because the off slvt code switches leaked about 0.7 uA at 125 C into the source units. The code switches of both banks are now lvt, and code 0 reads one step.

At the fast corner the operating point of the bench failed for five codes, as the divider bench did, so the pump bench sets a 1 Gohm shunt on every node.
