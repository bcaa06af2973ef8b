# Reference taken as lost at cold start on a slow boot clock

With the model bench's slow fit scaled so that band 15 tops out at 3.9 GHz, the logic bench's cold start never began: the tile stayed busy with both loops preset at band 0 (case "no band reaches 4.0 GHz", RTL in Verilator around the loop model).

At reset loop A runs preset at the safe band with N = 16, and clk_ctrl was 66 MHz. ref_div4 is a 62.5 MHz square wave, and sampled at 66 MHz it aliases to about 3.5 MHz, so the synchronised level stayed put for about ten clocks. That is longer than the 8-clock timeout, so the reference watch called the reference lost again and again. Above about 67 MHz the longest alias gap is under 8 clocks, and above 80 MHz it is under 3.

The safe band is now band 5, which gives clk_ctrl 124, 89 and 192 MHz at tt, slow and fast (the model bench's fits), all within the 250 MHz the logic meets in lock. The bank must keep band 5 above about 80 MHz of clk_ctrl (1.3 GHz of ring frequency at the search point) at every corner.
