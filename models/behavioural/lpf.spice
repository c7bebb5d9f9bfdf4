* Behavioural filter: ideal R and C of the plan
.subckt lpf vctrl vss
r1 vctrl mid 5.3k
c1 mid vss 45p
c2 vctrl vss 2.4p
.ends lpf
