* Stand-in comparator leaking into inp
* A current of 100 nA per volt of inp flows into inp, so each held case's difference
* rises by that current times one period over the plate capacitance every interval.
.subckt comparator inp inn clk outp outn vdd vss
bleak vdd inp i=100n*v(inp)
rclock clk vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends comparator
