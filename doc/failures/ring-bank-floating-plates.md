# Ring frequency drifts for nanoseconds after start

A ring deck at tt (band 13, Vctrl 0.30 V, schematic, the model bench's ring with its loads) was run for 8 ns from its operating point. The period rose from 259.7 ps in the first cycle to 262.5 ps after 2 ns and 264.1 ps after 8 ns, and it was still rising by about 0.01 ps a cycle at the end. vbn, vbp and the replica had settled within 1 ns.

The slow part comes from the bank capacitors whose switch is off. Their lower plates (bp0, bp2 in that band) float, and their DC level creeps by a few mV over several ns through the off switch, which changes the load the ring node sees. The tail node follows by about 1 mV.

The model bench measures every band after a fixed 1.0 ns settle, so all bands carry the same small bias (about 0.5 % slow of the long-run frequency), and the lock run starts from the fitted Vctrl with that error. A fix belongs in the delaycell: give the off plates a defined DC level, then the ring settles within the bias loop's own time constant. The bank has since become gate capacitors whose source and drain sit on the band lines, so it has no floating plate. The 8 ns run has not been repeated with that bank.
