* Stand-in comparator draining inp
* 1 kohm to ground empties the positive plate as soon as its gate opens, so no case holds
* its level.
.subckt comparator inp inn clk outp outn vdd vss
rdrain inp vss 1k
rclock clk vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends comparator
