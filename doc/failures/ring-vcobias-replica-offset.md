# vcobias replica offset at the slow corner

With 80 nm nmos mirror devices in the replica OTA, the replica output sat 10.5 mV above vbp at vctrl 0.5 V at the slow corner (DC sweep of vcobias alone, schematic), over the 10 mV budget. The offset is systematic: the mirror's diode node sat about 0.16 V below vbn, so the two mirror drains saw different voltages.

The mirror devices are now 160 nm long. Their gate then sits near vbn, and the same sweep gives -5.5 mV to -3.6 mV at slow, -1.7 mV to -2.8 mV at tt and -0.8 mV to -1.3 mV at fast over vctrl 0.25 to 0.5 V.
