* Behavioural divide-by-2
.subckt tspc_div2_fast clk q vdd vss
aadc [clk] [clkd] beh_adc
aff qbd clkd null null qd qbd beh_dff
adac [qd] [q] beh_dac
.ends tspc_div2_fast
