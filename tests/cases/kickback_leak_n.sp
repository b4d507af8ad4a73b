* Stand-in comparator leaking into inn
* A current of 100 nA per volt of inn flows into inn, so the largest kick is in the
* negative full-scale case, where inn holds 0.97 V.
.subckt comparator inp inn clk outp outn vdd vss
bleak vdd inn i=100n*v(inn)
rclock clk vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends comparator
