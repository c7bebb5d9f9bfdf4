# Peak detector comparator lag

With 0.4 V/us of amplitude ramp, amp_ok rose about 90 ns after the hold node crossed the replica (scratch run `lag`, tt_027C_1v80), which moved the rising threshold from 0.233 V to 0.268 V. The first-stage output swings about 0.7 V between its resting level and the trip point, and it drove a 4 um by 1 um second-stage device from a 4 uA tail. The mirror and second-stage devices were shrunk to L = 0.5 um (1 um and 2 um wide), which cut the lag to 30 to 40 ns. The monitors testbench therefore still reads the thresholds outside their static values, by 13 mV on the rising side and 17 mV on the falling side at tt_027C_1v80 (static 0.237 V and 0.167 V, scratch run `stat`). The figures it prints include this lag.
