* Stand-in comparator with its clock pin shorted
* The clock never reaches 10% of the supply, so the bench finds no evaluation.
.subckt comparator inp inn clk outp outn vdd vss
rshort clk vss 1
routp outp vss 1meg
routn outn vss 1meg
.ends comparator
