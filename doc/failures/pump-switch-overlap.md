# Pump switch overlap

The first pump drove each pair of steering switches from one gate per switch, with up and dn feeding one gate and upb and dnb the other. The PFD's true and complement outputs are one latch inverter apart, so on the DN side the dump switch opened before the sink switch closed. The sink node fell to ground in that gap and took charge from vctrl when the switch closed. With the PFD driving the pump at code 11 and vctrl held at 0.35 V, the schematic at tt gave 0.94 fC of net charge a reference cycle at zero phase error, about 15 ps of static phase offset.

We made the steering make-before-break. The switch that takes the current is driven by a strong edge and the one that lets go by a weak one, and the DN pair gets one more stage so that the sink switch follows dn and the dump switch follows dnb. The same run then gave 0.08 fC at zero phase error, about 1.4 ps, and the charge kept the right sign at phase errors of +2 ps and -2 ps (schematic, tt).
