* Behavioural divide-by-2
.subckt refdiv2 clk q vdd vss
aadc [clk] [clkd] beh_adc
aff qbd clkd null null qd qbd beh_dff
adac [qd] [q] beh_dac
.ends refdiv2
