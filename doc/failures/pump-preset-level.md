# Search point far below a quarter of the range

The model bench's characterisation at tt measured the pump's preset level at 0.280 V (0.4 of vdd), which is 0.12 of the way up the 0.25 to 0.50 V control range rather than the quarter that band search needs. With the band that 4.0 GHz uses at tt (span S 26.9 %, step D 11.9 % at the search point) the lock point then keeps only 2.6 % of room to the band's low end, against about 7 % for a point a quarter of the way up.

The preset divider in the pump sets the level as a share of vdd, while the range is fixed, so the level was 0.266 V at slow and 0.294 V at fast. The pump now presets to 0.45 of vdd, and the model bench measures 0.315 V at tt, 0.26 of the range, with 4.5 % of room for the lock point in the band that 4.0 GHz uses (S 20.6 %, D 7.1 %, model bench, tt, schematic).
