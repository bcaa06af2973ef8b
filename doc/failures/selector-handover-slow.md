# Shortest handover half-period at slow

The mux sweep at slow (schematic, one nominal sample) gives 38.8 % for the shortest half-period, against the 40 % row, while tt gives 43.0 % and fast 45.7 %. The three shortest cases are returns to A at phases of B between 114 and 126 ps and at 248 ps, where an edge of the old clock falls within about 11 ps before the healthy clock's edge. The output shows that old edge only about 27 ps after the healthy edge and then the healthy clock's next edge 97 to 103 ps later. The switch lands early enough to cut the old input off before its edge arrives, and the new input comes on late. At slow the copy of the path in clkmux runs longer against the selector than at tt, because its extra length is mostly resistor, and the decode's break before make is wider.

We tried equal turn-off and turn-on in the decode (2-fin nmos in its NOR gates and 4-fin nmos in its NAND gates). The shortest half-period rose to 39.2 % but the longest reached 101.1 % at slow, so the change was dropped. The next step is to measure the sample delay and the switch instant for each pair of edge directions at slow and to take the copy's extra length from gates rather than from the resistor, so that it tracks the selector over the corners.
