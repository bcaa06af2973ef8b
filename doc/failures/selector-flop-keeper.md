# Selector flop keeper

The first selector flops kept their master and slave nodes with plain weak inverters (rvt, l=40n, one fin). The update flops take their data through two pass gates in series, the toggle gate and the master gate, and that path could not overdrive the keeper. In the mux bench at tt (schematic, B 100 ps behind A, fault on A) the request reached the B side and the next-state node stood at 0.41 V while the master node stayed at 0.23 V, so sel never changed and the output stayed on the faulty loop.

We clocked the keepers, so each one is off while its own latch is open and nothing fights the data. The same run then switched sel on the first update edge after the request. The divmux flops got the same change. The sampling latches keep an unclocked keeper, because a strong keeper resolves a metastable sample faster, and their request input is now buffered by two inverters so that it overdrives that keeper.
