* Ligaro comparator: constant-gm bias, preamplifier, StrongARM latch with NOR hold latch
* comp is 1 when v(inp) > v(inn), decided while clk is high and held while it is low. The
* equaliser shorts the preamplifier outputs from the fall of clk until the DAC has moved.

.subckt comparator inp inn clk comp compb vdd vss
xbias vbp vbn vdd vss bias
xpre inp inn vbp vbn outp outn vdd vss preamp
xlatch outp outn clk comp compb vdd vss strongarm
xclear outp outn clk vdd vss equaliser

* preamp to latch routes
xwp outp vss cparasitic c=2f
xwn outn vss cparasitic c=2f
.ends comparator
