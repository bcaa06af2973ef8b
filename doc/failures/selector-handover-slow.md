# Shortest handover half-period at slow

The mux sweep at slow (schematic, one nominal sample) gives 38.8 % for the shortest half-period, against the 40 % row, while tt gives 43.0 % and fast 45.7 %. The three shortest cases are returns to A at phases of B between 114 and 126 ps and at 248 ps, where an edge of the old clock falls within about 11 ps of the healthy clock's edge. The output shows that old edge only about 27 ps after the healthy edge and then the healthy clock's next edge 97 to 103 ps later. The sample itself was right in each case. We think the old input is switched off before its own edge gets through and the new input comes on only later, which holds the output for that time. This has not been traced node by node yet.

We tried equal turn-off and turn-on in the decode (2-fin nmos in its NOR gates and 4-fin nmos in its NAND gates). The shortest half-period rose to 39.2 % but the longest reached 101.1 % at slow, so the change was dropped. The next step is to measure the sample delay, the old input's turn-off and the new input's turn-on for each pair of edge directions at slow, and then to set the length of clkmux's copy and the decode from those figures.
