# Whole-IP Vctrl search stopped on a flat slope at slow

With the gate-loaded ring the switchover bench at slow stopped before its first whole-IP run with "ring frequency does not rise with Vctrl in band 13". The codes search had found band 13 and then took KVCO from the last two short ring runs, which lay 8 mV apart (0.3214 and 0.3296 V). Each short run reads the ring over about 1.4 ns while its bias is still settling, and the ring slows by a few tenths of a percent in that time, so two points that close gave a slope of zero or less.

The slope is now fitted through every short run from the search point on, which spans tens of millivolts, and the two long runs still correct the final Vctrl. The switchover and cycles benches then found band 13 at 0.385 V at slow and met their lock rows there (sign-off run, schematic).
