# Search point far below a quarter of the range

The model bench's characterisation at tt measured the pump's preset level at 0.280 V (0.4 of vdd), which is 0.12 of the way up the 0.25 to 0.50 V control range rather than the quarter that band search needs. With the band that 4.0 GHz uses at tt (span S 26.9 %, step D 11.9 % at the search point) the lock point then keeps only 2.6 % of room to the band's low end, against about 7 % for a point a quarter of the way up.

The preset divider in the pump sets the level as a share of vdd, while the range is fixed, so the level is 0.266 V at slow and 0.294 V at fast. A share of 0.45 of vdd gives 0.299 to 0.331 V over the corners, 0.20 to 0.32 of the range. The model bench reads the level from the pump at every corner, so nothing else has to change.
