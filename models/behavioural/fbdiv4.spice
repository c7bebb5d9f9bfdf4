* Behavioural divide-by-4
.subckt fbdiv4 clk q vdd vss
aadc [clk] [clkd] beh_adc
aff1 qb1 clkd null null q1 qb1 beh_dff
aff2 qb2 q1 null null q2 qb2 beh_dff
adac [q2] [q] beh_dac
.ends fbdiv4
